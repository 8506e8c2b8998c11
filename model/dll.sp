model dll: drawn $line replica chain locked by its dll from reset
.include $header
.include $netlist
.include $chain_file
.include $root/circuits/charge_pump.spice
.include $root/circuits/dll_control.spice
.include $root/benches/line_load.sp

vdd vdd 0 {vdd}

* 1 ghz reference through 100 ohm with 40 ps edges
vref ref_src 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
rref ref_src ref_clk 100
xclock ref_clk ref_s_p ref_s_n ref_f_p ref_f_n ref_sync vdd 0 clock_buffer

* reset released at 5 ns through a logic-like driver
vrst rst_src 0 pwl(0 0 5n 0 5.04n {vdd})
rrst rst_src rst_n 200
crst rst_n 0 5f

xrep $chain_in rep_ref rep_dly vbn vbp vdd 0 $chain
xdll rep_ref rep_dly rst_n vbn vbp vctrl vdd 0 dll_control

* the line's starving gates, and what the other clock outputs drive in the channel
xline vbn vbp vdd 0 line_load
$loads
xsync_load ref_sync sync_load vdd 0 tap_buffer

.options method=gear reltol=$reltol klu
.tran $step $stop
.save v(rst_n) v(rep_ref) v(rep_dly) v(vctrl) $taps
.control
run
wrdata dll.txt v(rst_n) v(rep_ref) v(rep_dly) v(vctrl) $taps
.endc
.end
