dll_fast: fast replica chain locked by its dll from reset
.include ../circuits/replica_fast.spice
.include ../circuits/charge_pump.spice
.include ../circuits/dll_control.spice
.include line_load.sp

vdd vdd 0 {vdd}

* 1 ghz reference through 100 ohm with 40 ps edges
vref ref_src 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
rref ref_src ref_clk 100
xclock ref_clk ref_s_p ref_s_n ref_f_p ref_f_n ref_sync vdd 0 clock_buffer

* reset released at 5 ns through a logic-like driver
vrst rst_src 0 pwl(0 0 5n 0 5.04n {vdd})
rrst rst_src rst_n 200
crst rst_n 0 5f

xrep ref_f_p ref_f_n rep_ref rep_dly vbn vbp vdd 0 replica_fast
xdll rep_ref rep_dly rst_n vbn vbp vctrl vdd 0 dll_control

* the fast line's starving gates with head and tail cells, then the synchroniser's fast cells
xline vbn vbp vdd 0 line_load
xsync_cell1 0 vdd sync1_p sync1_n 0 vbn vbp vdd 0 delay_cell
xsync_cell2 0 vdd sync2_p sync2_n 0 vbn vbp vdd 0 delay_cell
xsync_cell3 0 vdd sync3_p sync3_n 0 vbn vbp vdd 0 delay_cell
xsync_cell4 0 vdd sync4_p sync4_n 0 vbn vbp vdd 0 delay_cell
xsync_cell5 0 vdd sync5_p sync5_n 0 vbn vbp vdd 0 delay_cell

* what the other clock outputs drive in the channel
xslow_shape ref_s_p ref_s_n slow_shape_p slow_shape_n 0 vbn vbp vdd 0 delay_cell
xsync_load ref_sync sync_load vdd 0 tap_buffer

.options method=gear reltol=1e-4 klu
.tran 10p 155n
.save v(rst_n) v(rep_ref) v(rep_dly) v(vctrl) v(xrep.c0_p) v(xrep.c1_p) v(xrep.c2_p) v(xrep.c3_p) v(xrep.c4_p) v(xrep.c5_p) v(xrep.c6_p) v(xrep.c7_p) v(xrep.c8_p) v(xrep.c9_p) v(xrep.c10_p)
.control
run
wrdata dll.txt v(rst_n) v(rep_ref) v(rep_dly) v(vctrl) v(xrep.c0_p) v(xrep.c1_p) v(xrep.c2_p) v(xrep.c3_p) v(xrep.c4_p) v(xrep.c5_p) v(xrep.c6_p) v(xrep.c7_p) v(xrep.c8_p) v(xrep.c9_p) v(xrep.c10_p)
.endc
.end
