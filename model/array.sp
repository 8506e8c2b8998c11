model array: conversions on the extracted array with both replica biases held at the locked controls
.include $header
.include $netlist
.include $root/circuits/charge_pump.spice

vdd vdd 0 {vdd}

* 1 ghz reference through 100 ohm with 40 ps edges, so both replica chains run as in the channel
vref ref_src 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
rref ref_src ref_clk 100
xclock ref_clk ref_s_p ref_s_n ref_f_p ref_f_n ref_sync vdd 0 clock_buffer
xsync_load ref_sync sync_load vdd 0 tap_buffer

* each control held on the loop filter at the value its dll locked to; the pump idles with up and dn
* low, so it loads ibias and vctrl as in the loop
xfilter_s vctrl_s 0 cap_cmim w=22u l=22u
xfilter_f vctrl_f 0 cap_cmim w=22u l=22u
xbias_s vctrl_s vbn_s vbp_s ibias_s vdd 0 replica_bias
xbias_f vctrl_f vbn_f vbp_f ibias_f vdd 0 replica_bias
xpump_s idle_up idle_dn vctrl_s ibias_s vdd vdd 0 charge_pump
xpump_f idle_up idle_dn vctrl_f ibias_f vdd vdd 0 charge_pump
rup idle_up 0 1k
rdn idle_dn 0 1k
.ic v(vctrl_s)=$vctrl_s v(vctrl_f)=$vctrl_f
$therm_ic

* start, stop and the line reset through a driver's resistance with 40 ps edges
vstart start_src 0 pwl($start_wave)
vstartb startb_src 0 pwl($startb_wave)
vstop stop_src 0 pwl($stop_wave)
vstopb stopb_src 0 pwl($stopb_wave)
vrst rst_src 0 pwl($reset_wave)
rstart start_src start_p 200
rstartb startb_src start_n 200
rstop stop_src stop_p 200
rstopb stopb_src stop_n 200
rrst rst_src rst 200

xarray start_p start_n stop_p stop_n $therm done rst ref_s_p ref_s_n rep_s_ref rep_s_dly
+ ref_f_p ref_f_n rep_f_ref rep_f_dly vbn_s vbp_s vbn_f vbp_f vdd 0 array

* pfd inputs, the sequencer's done input and the word's readers
cref_s rep_s_ref 0 5f
cdly_s rep_s_dly 0 5f
cref_f rep_f_ref 0 5f
cdly_f rep_f_dly 0 5f
cdone done 0 5f
$therm_loads

.options method=gear reltol=1e-3 klu
.tran 20p $stop
.save $saves
.control
run
write array.raw
.endc
.end
