synchroniser: decision boundary, path offset, reset across the reference edge
.include ../circuits/synchroniser.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* fast bias, trimmed in the control block to 100 ps a cell on the free-running gate clock cells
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
* gates of the next cell on each shaping output
xld_sp_p vdd shape_s_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xld_sp_n 0 shape_s_p 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2
xld_sn_p vdd shape_s_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xld_sn_n 0 shape_s_n 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2
xld_fp_p vdd shape_f_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xld_fp_n 0 shape_f_p 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2
xld_fn_p vdd shape_f_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xld_fn_n 0 shape_f_n 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2

* cycles of 4 ns: reset 0 to 200 ps after an edge for 0.5 ns, arm, one hit, arm low
* the fine hits sit 110 to 330 ps before a source edge in 10 ps steps, about 160 to 380 ps before the buffered edge at ff,
* 210 to 430 ps at tt and 310 to 530 ps at ss, so they straddle the boundary at every corner
* two coarse hits sit 550 and 850 ps before a source edge
vrst rst_s 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 0.600n 0 0.630n {vdd} 1.100n {vdd} 1.130n 0 4.640n 0
+ 4.670n {vdd} 5.140n {vdd} 5.170n 0 8.680n 0 8.710n {vdd} 9.180n {vdd} 9.210n 0 12.720n 0
+ 12.750n {vdd} 13.220n {vdd} 13.250n 0 16.760n 0 16.790n {vdd} 17.260n {vdd} 17.290n 0 20.800n 0
+ 20.830n {vdd} 21.300n {vdd} 21.330n 0 24.600n 0 24.630n {vdd} 25.100n {vdd} 25.130n 0 28.640n 0
+ 28.670n {vdd} 29.140n {vdd} 29.170n 0 32.680n 0 32.710n {vdd} 33.180n {vdd} 33.210n 0 36.720n 0
+ 36.750n {vdd} 37.220n {vdd} 37.250n 0 40.760n 0 40.790n {vdd} 41.260n {vdd} 41.290n 0 44.800n 0
+ 44.830n {vdd} 45.300n {vdd} 45.330n 0 48.600n 0 48.630n {vdd} 49.100n {vdd} 49.130n 0 52.640n 0
+ 52.670n {vdd} 53.140n {vdd} 53.170n 0 56.680n 0 56.710n {vdd} 57.180n {vdd} 57.210n 0 60.720n 0
+ 60.750n {vdd} 61.220n {vdd} 61.250n 0 64.760n 0 64.790n {vdd} 65.260n {vdd} 65.290n 0 68.800n 0
+ 68.830n {vdd} 69.300n {vdd} 69.330n 0 72.600n 0 72.630n {vdd} 73.100n {vdd} 73.130n 0 76.640n 0
+ 76.670n {vdd} 77.140n {vdd} 77.170n 0 80.680n 0 80.710n {vdd} 81.180n {vdd} 81.210n 0 84.720n 0
+ 84.750n {vdd} 85.220n {vdd} 85.250n 0 88.760n 0 88.790n {vdd} 89.260n {vdd} 89.290n 0 92.800n 0
+ 92.830n {vdd} 93.300n {vdd} 93.330n 0 96.600n 0 96.630n {vdd} 97.100n {vdd} 97.130n 0)
varm arm_s 0 pwl(0 0 1.380n 0 1.410n {vdd} 4.500n {vdd} 4.530n 0 5.380n 0 5.410n {vdd} 8.500n {vdd}
+ 8.530n 0 9.380n 0 9.410n {vdd} 12.500n {vdd} 12.530n 0 13.380n 0 13.410n {vdd} 16.500n {vdd}
+ 16.530n 0 17.380n 0 17.410n {vdd} 20.500n {vdd} 20.530n 0 21.380n 0 21.410n {vdd} 24.500n {vdd}
+ 24.530n 0 25.380n 0 25.410n {vdd} 28.500n {vdd} 28.530n 0 29.380n 0 29.410n {vdd} 32.500n {vdd}
+ 32.530n 0 33.380n 0 33.410n {vdd} 36.500n {vdd} 36.530n 0 37.380n 0 37.410n {vdd} 40.500n {vdd}
+ 40.530n 0 41.380n 0 41.410n {vdd} 44.500n {vdd} 44.530n 0 45.380n 0 45.410n {vdd} 48.500n {vdd}
+ 48.530n 0 49.380n 0 49.410n {vdd} 52.500n {vdd} 52.530n 0 53.380n 0 53.410n {vdd} 56.500n {vdd}
+ 56.530n 0 57.380n 0 57.410n {vdd} 60.500n {vdd} 60.530n 0 61.380n 0 61.410n {vdd} 64.500n {vdd}
+ 64.530n 0 65.380n 0 65.410n {vdd} 68.500n {vdd} 68.530n 0 69.380n 0 69.410n {vdd} 72.500n {vdd}
+ 72.530n 0 73.380n 0 73.410n {vdd} 76.500n {vdd} 76.530n 0 77.380n 0 77.410n {vdd} 80.500n {vdd}
+ 80.530n 0 81.380n 0 81.410n {vdd} 84.500n {vdd} 84.530n 0 85.380n 0 85.410n {vdd} 88.500n {vdd}
+ 88.530n 0 89.380n 0 89.410n {vdd} 92.500n {vdd} 92.530n 0 93.380n 0 93.410n {vdd} 96.500n {vdd}
+ 96.530n 0 97.380n 0 97.410n {vdd} 100.500n {vdd} 100.530n 0)
vhit hit_s 0 pwl(0 0 2.260n 0 2.300n {vdd} 4.450n {vdd} 4.490n 0 6.250n 0 6.290n {vdd} 8.450n {vdd}
+ 8.490n 0 10.240n 0 10.280n {vdd} 12.450n {vdd} 12.490n 0 14.230n 0 14.270n {vdd} 16.450n {vdd}
+ 16.490n 0 18.220n 0 18.260n {vdd} 20.450n {vdd} 20.490n 0 22.210n 0 22.250n {vdd} 24.450n {vdd}
+ 24.490n 0 25.820n 0 25.860n {vdd} 28.450n {vdd} 28.490n 0 30.200n 0 30.240n {vdd} 32.450n {vdd}
+ 32.490n 0 34.190n 0 34.230n {vdd} 36.450n {vdd} 36.490n 0 38.180n 0 38.220n {vdd} 40.450n {vdd}
+ 40.490n 0 42.170n 0 42.210n {vdd} 44.450n {vdd} 44.490n 0 46.160n 0 46.200n {vdd} 48.450n {vdd}
+ 48.490n 0 50.150n 0 50.190n {vdd} 52.450n {vdd} 52.490n 0 54.140n 0 54.180n {vdd} 56.450n {vdd}
+ 56.490n 0 58.130n 0 58.170n {vdd} 60.450n {vdd} 60.490n 0 62.120n 0 62.160n {vdd} 64.450n {vdd}
+ 64.490n 0 66.110n 0 66.150n {vdd} 68.450n {vdd} 68.490n 0 70.100n 0 70.140n {vdd} 72.450n {vdd}
+ 72.490n 0 74.090n 0 74.130n {vdd} 76.450n {vdd} 76.490n 0 77.520n 0 77.560n {vdd} 80.450n {vdd}
+ 80.490n 0 82.080n 0 82.120n {vdd} 84.450n {vdd} 84.490n 0 86.070n 0 86.110n {vdd} 88.450n {vdd}
+ 88.490n 0 90.060n 0 90.100n {vdd} 92.450n {vdd} 92.490n 0 94.050n 0 94.090n {vdd} 96.450n {vdd}
+ 96.490n 0 98.040n 0 98.080n {vdd} 100.450n {vdd} 100.490n 0)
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

.save v(vdd) v(hit) v(ref) v(rst) v(start_p) v(stop_p) v(xsync.g4_p) v(xsync.g6_p)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* secant search of vctrl for 100 ps a cell; results pass between plots as variables
set vlo = 0.5
set vhi = 0.6
alter vc dc = $vlo
tran 10p 3n
let half = 0.5*v(vdd)[0]
meas tran tcal trig v(xsync.g4_p) val=$&half rise=2 targ v(xsync.g6_p) val=$&half rise=2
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
  meas tran tcal trig v(xsync.g4_p) val=$&half rise=2 targ v(xsync.g6_p) val=$&half rise=2
  let error = tcal/2 - 100p
  set dhi = "$&error"
  let vnew = $vhi - $dhi*($vhi - $vlo)/($dhi - $dlo)
  let vnew = min(max(vnew, 0.3), $vmax)
  if abs(error) < 0.3p
    set found = 1
  end
  set vlo = $vhi
  set dlo = $dhi
  set vhi = "$&vnew"
  destroy all
  if $found = 1
    break
  end
end
if $found = 0
  echo "vctrl search did not reach 100 ps a cell"
  quit 1
end
echo "vctrl_fast_v = $vlo"
alter vc dc = $vlo

tran 10p 100.8n
wrdata synchroniser.txt v(vdd) v(hit) v(ref) v(rst) v(start_p) v(stop_p)
.endc
.end
