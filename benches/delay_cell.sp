delay_cell steady delay and first edge after rest
.include line_load.sp

vsup vdd 0 {vdd}

* bias from the replica, loaded by the starving gates of a whole line
vc vctrl 0 0.5
xbias vctrl vbn vbp ibias vdd 0 replica_bias
xibias ibias ibias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xline vbn vbp vdd 0 line_load

* replica drive, 1 ghz from 1 ns
vr_p rdrive_p 0 pulse(0 {vdd} 1n 50p 50p 450p 1n 12)
vr_n rdrive_n 0 pulse({vdd} 0 1n 50p 50p 450p 1n 12)
rr_p rdrive_p rin_p 200
rr_n rdrive_n rin_n 200

* line drive
* The line chain starts from its operating point with reset asserted, which is the state after
* microseconds of rest, while the replica chain runs on the same bias as in the array. Reset is
* released 5 ns before the line's one edge.
vl_p ldrive_p 0 pwl(0 0 11n 0 11.05n {vdd})
vl_n ldrive_n 0 pwl(0 {vdd} 11n {vdd} 11.05n 0)
vl_rst ldrive_rst 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
rl_p ldrive_p lin_p 200
rl_n ldrive_n lin_n 200
rl_rst ldrive_rst rst 200

* replica chain, shaping cell, six cells timed over the middle four, load cell
xr0 rin_p rin_n r0_p r0_n 0 vbn vbp vdd 0 delay_cell
xr1 r0_p r0_n r1_p r1_n 0 vbn vbp vdd 0 delay_cell
xr2 r1_p r1_n r2_p r2_n 0 vbn vbp vdd 0 delay_cell
xr3 r2_p r2_n r3_p r3_n 0 vbn vbp vdd 0 delay_cell
xr4 r3_p r3_n r4_p r4_n 0 vbn vbp vdd 0 delay_cell
xr5 r4_p r4_n r5_p r5_n 0 vbn vbp vdd 0 delay_cell
xr6 r5_p r5_n r6_p r6_n 0 vbn vbp vdd 0 delay_cell
xr7 r6_p r6_n r7_p r7_n 0 vbn vbp vdd 0 delay_cell

xtap_r0_p r0_p tap_r0_p vdd 0 tap_buffer
xtap_r0_n r0_n tap_r0_n vdd 0 tap_buffer
xtap_r1_p r1_p tap_r1_p vdd 0 tap_buffer
xtap_r1_n r1_n tap_r1_n vdd 0 tap_buffer
xtap_r2_p r2_p tap_r2_p vdd 0 tap_buffer
xtap_r2_n r2_n tap_r2_n vdd 0 tap_buffer
xtap_r3_p r3_p tap_r3_p vdd 0 tap_buffer
xtap_r3_n r3_n tap_r3_n vdd 0 tap_buffer
xtap_r4_p r4_p tap_r4_p vdd 0 tap_buffer
xtap_r4_n r4_n tap_r4_n vdd 0 tap_buffer
xtap_r5_p r5_p tap_r5_p vdd 0 tap_buffer
xtap_r5_n r5_n tap_r5_n vdd 0 tap_buffer
xtap_r6_p r6_p tap_r6_p vdd 0 tap_buffer
xtap_r6_n r6_n tap_r6_n vdd 0 tap_buffer
xtap_r7_p r7_p tap_r7_p vdd 0 tap_buffer
xtap_r7_n r7_n tap_r7_n vdd 0 tap_buffer

* line chain, the same
xl0 lin_p lin_n l0_p l0_n rst vbn vbp vdd 0 delay_cell
xl1 l0_p l0_n l1_p l1_n rst vbn vbp vdd 0 delay_cell
xl2 l1_p l1_n l2_p l2_n rst vbn vbp vdd 0 delay_cell
xl3 l2_p l2_n l3_p l3_n rst vbn vbp vdd 0 delay_cell
xl4 l3_p l3_n l4_p l4_n rst vbn vbp vdd 0 delay_cell
xl5 l4_p l4_n l5_p l5_n rst vbn vbp vdd 0 delay_cell
xl6 l5_p l5_n l6_p l6_n rst vbn vbp vdd 0 delay_cell
xl7 l6_p l6_n l7_p l7_n rst vbn vbp vdd 0 delay_cell

xtap_l0_p l0_p tap_l0_p vdd 0 tap_buffer
xtap_l0_n l0_n tap_l0_n vdd 0 tap_buffer
xtap_l1_p l1_p tap_l1_p vdd 0 tap_buffer
xtap_l1_n l1_n tap_l1_n vdd 0 tap_buffer
xtap_l2_p l2_p tap_l2_p vdd 0 tap_buffer
xtap_l2_n l2_n tap_l2_n vdd 0 tap_buffer
xtap_l3_p l3_p tap_l3_p vdd 0 tap_buffer
xtap_l3_n l3_n tap_l3_n vdd 0 tap_buffer
xtap_l4_p l4_p tap_l4_p vdd 0 tap_buffer
xtap_l4_n l4_n tap_l4_n vdd 0 tap_buffer
xtap_l5_p l5_p tap_l5_p vdd 0 tap_buffer
xtap_l5_n l5_n tap_l5_n vdd 0 tap_buffer
xtap_l6_p l6_p tap_l6_p vdd 0 tap_buffer
xtap_l6_n l6_n tap_l6_n vdd 0 tap_buffer
xtap_l7_p l7_p tap_l7_p vdd 0 tap_buffer
xtap_l7_n l7_n tap_l7_n vdd 0 tap_buffer

.options method=gear reltol=1e-4
.save v(vdd) v(vctrl) v(r1_p) v(r5_p) v(l1_p) v(l5_p)

.control
let points = vector(6)
let points[0] = 0.45
let points[1] = 0.50
let points[2] = 0.55
let points[3] = 0.60
let points[4] = 0.65
let points[5] = 0.70
set best = 1
set nearest = 0
let k = 0
while k < length(points)
  let value = points[k]
  alter vc dc = $&value
  tran 10p 16n
  wrdata delay_cell_$&k v(vdd) v(vctrl) v(r1_p) v(r5_p) v(l1_p) v(l5_p)

  * pick the point nearest 125 ps for the slope runs, skipping a chain too slow to carry 1 ghz
  let half = 0.5*v(vdd)[0]
  let into = v(r1_p) gt half
  let out = v(r5_p) gt half
  let rows = length(out)
  let changes_out = mean(abs(out[1,rows-1] - out[0,rows-2]))*(rows - 1)
  let changes_in = mean(abs(into[1,rows-1] - into[0,rows-2]))*(rows - 1)
  if changes_out > 13
    if changes_in > 13
      meas tran steady trig v(r1_p) val=$&half rise=7 targ v(r5_p) val=$&half rise=7 > /dev/null
      let distance = abs(steady/4 - 125p)
      if distance < $best
        set best = $&distance
        set nearest = $&value
      end
    end
  end
  destroy all
  let k = k + 1
end

* slope runs, the line left at rest
let value = $nearest - 2m
alter vc dc = $&value
tran 10p 9n
wrdata delay_cell_low v(vdd) v(vctrl) v(r1_p) v(r5_p)
destroy all
let value = $nearest + 2m
alter vc dc = $&value
tran 10p 9n
wrdata delay_cell_high v(vdd) v(vctrl) v(r1_p) v(r5_p)
.endc
.end
