model hits: the whole channel converting six hits from the locked control voltages
.include $header
.include $netlist
.include $root/circuits/charge_pump.spice
.include $root/circuits/dll_control.spice
.include $root/circuits/synchroniser.spice
.include $root/circuits/channel.spice

vdd vdd 0 {vdd}

* 1 ghz reference through 100 ohm with 40 ps edges, rising edges at 0.3 ns + n
vref ref_src 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
rref ref_src ref_clk 100

* Both filters start at the control voltages that the model's dll decks locked to. The operating point
* is taken with rst_n low, so every latch starts cleared, and rst_n rises right away, because the reset
* pumps vctrl up at the full pump current for as long as it lasts.
.ic v(xch.vctrl_s)=$vctrl_s v(xch.vctrl_f)=$vctrl_f
vrst rst_src 0 pwl(0 0 10p {vdd})
rrst rst_src rst_n 200

vhit hit_src 0 pwl($hit_wave)
rhit hit_src hit 200

* the logic's read: ack follows word_valid through two inverters, the fastest handshake the sequencer takes
xa1_p ack_b word_valid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xa1_n ack_b word_valid 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xa2_p ack ack_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xa2_n ack ack_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
cack ack 0 2f
$therm_loads

xch vdd 0 ref_clk hit rst_n ack $therm stop_out word_valid ready channel

.options method=gear reltol=1e-3 klu
.tran 20p $stop
.save $saves
.control
run
write hits.raw
.endc
.end
