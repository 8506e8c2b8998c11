dll_slow: slow replica chain locked by its dll from reset
.include ../circuits/replica_slow.spice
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

xrep ref_s_p ref_s_n rep_ref rep_dly vbn vbp vdd 0 replica_slow
xdll rep_ref rep_dly rst_n vbn vbp vctrl vdd 0 dll_control

* the slow line's starving gates, head and tail cells included
xline vbn vbp vdd 0 line_load

* what the other clock outputs drive in the channel
xfast_shape ref_f_p ref_f_n fast_shape_p fast_shape_n 0 vbn vbp vdd 0 delay_cell
xsync_load ref_sync sync_load vdd 0 tap_buffer

.options method=gear reltol=1e-4 klu
.tran 10p 155n
.save v(rst_n) v(rep_ref) v(rep_dly) v(vctrl) v(xrep.c0_p) v(xrep.c1_p) v(xrep.c2_p) v(xrep.c3_p) v(xrep.c4_p) v(xrep.c5_p) v(xrep.c6_p) v(xrep.c7_p) v(xrep.c8_p)
.control
run
wrdata dll.txt v(rst_n) v(rep_ref) v(rep_dly) v(vctrl) v(xrep.c0_p) v(xrep.c1_p) v(xrep.c2_p) v(xrep.c3_p) v(xrep.c4_p) v(xrep.c5_p) v(xrep.c6_p) v(xrep.c7_p) v(xrep.c8_p)
.endc
.end
