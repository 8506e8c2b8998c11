synchroniser: decision boundary, path offset, reset across the reference edge
.include ../circuits/synchroniser.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* fast bias, trimmed in the control block to 100 ps a cell
vc vctrl 0 0.5
xbias vctrl vbn_f vbp_f ibias vdd 0 replica_bias
xpump_diode ibias ibias 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
* line starving gates and bias decoupling
xdec_n vbn_f 0 cap_cmim w=30u l=30u
xdec_p vdd vbp_f cap_cmim w=30u l=30u

* reference through the clock buffer
vref ref_s 0 pulse(0 {vdd} 0.3n 30p 30p 470p 1n)
rref ref_s ref_clk 200
xclk ref_clk ref_s_p ref_s_n ref_f_p ref_f_n ref vdd 0 clock_buffer
xshape_s ref_s_p ref_s_n shape_s_p shape_s_n 0 vbn_f vbp_f vdd 0 delay_cell
xshape_f ref_f_p ref_f_n shape_f_p shape_f_n 0 vbn_f vbp_f vdd 0 delay_cell
* the bias is trimmed on two cells behind the fast shaping cell, each tapped as in the fast replica chain,
* so the cells run as they do in the channel with the fast loop locked
xcal1 shape_f_p shape_f_n cal1_p cal1_n 0 vbn_f vbp_f vdd 0 delay_cell
xcal2 cal1_p cal1_n cal2_p cal2_n 0 vbn_f vbp_f vdd 0 delay_cell
xtap0 shape_f_p tap0 vdd 0 tap_buffer
xtap1 cal1_p tap1 vdd 0 tap_buffer
xtap2 cal2_p tap2 vdd 0 tap_buffer

* gates of the next cell on the last outputs
xld_sp_p vdd shape_s_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xld_sp_n 0 shape_s_p 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2
xld_sn_p vdd shape_s_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xld_sn_n 0 shape_s_n 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2
xld_fp_p vdd cal2_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xld_fp_n 0 cal2_p 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2
xld_fn_p vdd cal2_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xld_fn_n 0 cal2_n 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2

* cycles of 5 ns: reset for 0.5 ns, stepped from 50 to 250 ps after a source edge, arm, one hit, arm low;
* a STOP that moves to the next edge at ss comes about 2 ns after the hit, well before the next reset
* the fine hits sit 95 to 355 ps before a source edge in 10 ps steps, which straddles the boundary at every
* corner (about 140 ps before the source edge at ff, 190 ps at tt and 300 ps at ss); two coarse hits sit
* 475 and 775 ps before a source edge
vrst rst_s 0 pwl(0 {vdd} 0.200n {vdd} 0.230n 0 0.350n 0 0.380n {vdd} 0.850n {vdd} 0.880n 0 5.390n 0
+ 5.420n {vdd} 5.890n {vdd} 5.920n 0 10.430n 0 10.460n {vdd} 10.930n {vdd} 10.960n 0 15.470n 0 15.500n {vdd}
+ 15.970n {vdd} 16.000n 0 20.510n 0 20.540n {vdd} 21.010n {vdd} 21.040n 0 25.550n 0 25.580n {vdd}
+ 26.050n {vdd} 26.080n 0 30.350n 0 30.380n {vdd} 30.850n {vdd} 30.880n 0 35.390n 0 35.420n {vdd}
+ 35.890n {vdd} 35.920n 0 40.430n 0 40.460n {vdd} 40.930n {vdd} 40.960n 0 45.470n 0 45.500n {vdd}
+ 45.970n {vdd} 46.000n 0 50.510n 0 50.540n {vdd} 51.010n {vdd} 51.040n 0 55.550n 0 55.580n {vdd}
+ 56.050n {vdd} 56.080n 0 60.350n 0 60.380n {vdd} 60.850n {vdd} 60.880n 0 65.390n 0 65.420n {vdd}
+ 65.890n {vdd} 65.920n 0 70.430n 0 70.460n {vdd} 70.930n {vdd} 70.960n 0 75.470n 0 75.500n {vdd}
+ 75.970n {vdd} 76.000n 0 80.510n 0 80.540n {vdd} 81.010n {vdd} 81.040n 0 85.550n 0 85.580n {vdd}
+ 86.050n {vdd} 86.080n 0 90.350n 0 90.380n {vdd} 90.850n {vdd} 90.880n 0 95.390n 0 95.420n {vdd}
+ 95.890n {vdd} 95.920n 0 100.430n 0 100.460n {vdd} 100.930n {vdd} 100.960n 0 105.470n 0 105.500n {vdd}
+ 105.970n {vdd} 106.000n 0 110.510n 0 110.540n {vdd} 111.010n {vdd} 111.040n 0 115.550n 0 115.580n {vdd}
+ 116.050n {vdd} 116.080n 0 120.350n 0 120.380n {vdd} 120.850n {vdd} 120.880n 0 125.390n 0 125.420n {vdd}
+ 125.890n {vdd} 125.920n 0 130.430n 0 130.460n {vdd} 130.930n {vdd} 130.960n 0 135.470n 0 135.500n {vdd}
+ 135.970n {vdd} 136.000n 0 140.510n 0 140.540n {vdd} 141.010n {vdd} 141.040n 0)
varm arm_s 0 pwl(0 0 1.380n 0 1.410n {vdd} 4.500n {vdd} 4.530n 0 6.380n 0 6.410n {vdd} 9.500n {vdd} 9.530n 0
+ 11.380n 0 11.410n {vdd} 14.500n {vdd} 14.530n 0 16.380n 0 16.410n {vdd} 19.500n {vdd} 19.530n 0 21.380n 0
+ 21.410n {vdd} 24.500n {vdd} 24.530n 0 26.380n 0 26.410n {vdd} 29.500n {vdd} 29.530n 0 31.380n 0
+ 31.410n {vdd} 34.500n {vdd} 34.530n 0 36.380n 0 36.410n {vdd} 39.500n {vdd} 39.530n 0 41.380n 0
+ 41.410n {vdd} 44.500n {vdd} 44.530n 0 46.380n 0 46.410n {vdd} 49.500n {vdd} 49.530n 0 51.380n 0
+ 51.410n {vdd} 54.500n {vdd} 54.530n 0 56.380n 0 56.410n {vdd} 59.500n {vdd} 59.530n 0 61.380n 0
+ 61.410n {vdd} 64.500n {vdd} 64.530n 0 66.380n 0 66.410n {vdd} 69.500n {vdd} 69.530n 0 71.380n 0
+ 71.410n {vdd} 74.500n {vdd} 74.530n 0 76.380n 0 76.410n {vdd} 79.500n {vdd} 79.530n 0 81.380n 0
+ 81.410n {vdd} 84.500n {vdd} 84.530n 0 86.380n 0 86.410n {vdd} 89.500n {vdd} 89.530n 0 91.380n 0
+ 91.410n {vdd} 94.500n {vdd} 94.530n 0 96.380n 0 96.410n {vdd} 99.500n {vdd} 99.530n 0 101.380n 0
+ 101.410n {vdd} 104.500n {vdd} 104.530n 0 106.380n 0 106.410n {vdd} 109.500n {vdd} 109.530n 0 111.380n 0
+ 111.410n {vdd} 114.500n {vdd} 114.530n 0 116.380n 0 116.410n {vdd} 119.500n {vdd} 119.530n 0 121.380n 0
+ 121.410n {vdd} 124.500n {vdd} 124.530n 0 126.380n 0 126.410n {vdd} 129.500n {vdd} 129.530n 0 131.380n 0
+ 131.410n {vdd} 134.500n {vdd} 134.530n 0 136.380n 0 136.410n {vdd} 139.500n {vdd} 139.530n 0 141.380n 0
+ 141.410n {vdd} 144.500n {vdd} 144.530n 0)
vhit hit_s 0 pwl(0 0 2.200n 0 2.240n {vdd} 4.450n {vdd} 4.490n 0 7.190n 0 7.230n {vdd} 9.450n {vdd} 9.490n 0
+ 12.180n 0 12.220n {vdd} 14.450n {vdd} 14.490n 0 17.170n 0 17.210n {vdd} 19.450n {vdd} 19.490n 0 22.160n 0
+ 22.200n {vdd} 24.450n {vdd} 24.490n 0 27.150n 0 27.190n {vdd} 29.450n {vdd} 29.490n 0 31.820n 0
+ 31.860n {vdd} 34.450n {vdd} 34.490n 0 37.140n 0 37.180n {vdd} 39.450n {vdd} 39.490n 0 42.130n 0
+ 42.170n {vdd} 44.450n {vdd} 44.490n 0 47.120n 0 47.160n {vdd} 49.450n {vdd} 49.490n 0 52.110n 0
+ 52.150n {vdd} 54.450n {vdd} 54.490n 0 57.100n 0 57.140n {vdd} 59.450n {vdd} 59.490n 0 62.090n 0
+ 62.130n {vdd} 64.450n {vdd} 64.490n 0 67.080n 0 67.120n {vdd} 69.450n {vdd} 69.490n 0 72.070n 0
+ 72.110n {vdd} 74.450n {vdd} 74.490n 0 77.060n 0 77.100n {vdd} 79.450n {vdd} 79.490n 0 82.050n 0
+ 82.090n {vdd} 84.450n {vdd} 84.490n 0 87.040n 0 87.080n {vdd} 89.450n {vdd} 89.490n 0 92.030n 0
+ 92.070n {vdd} 94.450n {vdd} 94.490n 0 96.520n 0 96.560n {vdd} 99.450n {vdd} 99.490n 0 102.020n 0
+ 102.060n {vdd} 104.450n {vdd} 104.490n 0 107.010n 0 107.050n {vdd} 109.450n {vdd} 109.490n 0 112.000n 0
+ 112.040n {vdd} 114.450n {vdd} 114.490n 0 116.990n 0 117.030n {vdd} 119.450n {vdd} 119.490n 0 121.980n 0
+ 122.020n {vdd} 124.450n {vdd} 124.490n 0 126.970n 0 127.010n {vdd} 129.450n {vdd} 129.490n 0 131.960n 0
+ 132.000n {vdd} 134.450n {vdd} 134.490n 0 136.950n 0 136.990n {vdd} 139.450n {vdd} 139.490n 0 141.940n 0
+ 141.980n {vdd} 144.450n {vdd} 144.490n 0)
rrst rst_s rst 200
rarm arm_s arm 200
rhit hit_s hit 200

xsync hit ref vbn_f vbp_f rst arm start_p start_n stop_p stop_n stop_out vdd 0 synchroniser

* head cells of both lines and the logic input
xhead_s start_p start_n line_s_p line_s_n rst vbn_f vbp_f vdd 0 delay_cell
xhead_f stop_p stop_n line_f_p line_f_n rst vbn_f vbp_f vdd 0 delay_cell
xtail_s line_s_p line_s_n tail_s_p tail_s_n rst vbn_f vbp_f vdd 0 delay_cell
xtail_f line_f_p line_f_n tail_f_p tail_f_n rst vbn_f vbp_f vdd 0 delay_cell
xlogic stop_in stop_out vdd 0 sg13g2_inv_1
cw_logic stop_in 0 2f

.save v(vdd) v(hit) v(ref) v(rst) v(start_p) v(stop_p) v(ref_clk) v(stop_out) v(ref_s_p) v(ref_s_n) v(ref_f_p) v(ref_f_n) v(shape_f_p) v(cal2_p)

.control
option numdgt=9

* secant search of vctrl for 100 ps a cell; results pass between plots as variables
set vlo = 0.5
set vhi = 0.6
alter vc dc = $vlo
tran 10p 3n
let half = 0.5*v(vdd)[0]
meas tran tcal trig v(shape_f_p) val=$&half rise=2 targ v(cal2_p) val=$&half rise=2
let error = tcal/2 - 100p
set dlo = "$&error"
let vmax = v(vdd)[0]
set vmax = "$&vmax"
destroy all
set found = 0
let step = 0
while step < 8
  let step = step + 1
  alter vc dc = $vhi
  tran 10p 3n
  let half = 0.5*v(vdd)[0]
  meas tran tcal trig v(shape_f_p) val=$&half rise=2 targ v(cal2_p) val=$&half rise=2
  let error = tcal/2 - 100p
  set dhi = "$&error"
  if abs(error) < 0.3p
    set found = 1
    set vlo = $vhi
    destroy all
    break
  end
  let slope = $dhi - $dlo
  if slope = 0
    echo "vctrl search stalled at $vhi V"
    quit 1
  end
  * the step stays above 0.38 v: the fast loop locks at 0.40 v at ff 1.08 v 85 c, and near 0.34 v
  * the calibration cells stop switching within the run
  let vnew = $vhi - $dhi*($vhi - $vlo)/($dhi - $dlo)
  let vnew = min(max(vnew, 0.38), $vmax)
  set vlo = $vhi
  set dlo = $dhi
  set vhi = "$&vnew"
  destroy all
end
if $found = 0
  echo "vctrl search did not reach 100 ps a cell"
  quit 1
end
echo "vctrl_fast_v = $vlo"
alter vc dc = $vlo

tran 10p 145.8n
wrdata synchroniser.txt v(vdd) v(hit) v(ref) v(rst) v(start_p) v(stop_p) v(ref_clk) v(stop_out) v(ref_s_p) v(ref_s_n) v(ref_f_p) v(ref_f_n)
.endc
.end
