power: idle current of each block of the channel on its own supply, then the energy of one hit
.include levels.sp

* one supply a block, all at {vdd}; the logic inputs sit on vddl and are not counted
vclock vdd_clock 0 {vdd}
vrep_s vdd_rep_s 0 {vdd}
vrep_f vdd_rep_f 0 {vdd}
vdll_s vdd_dll_s 0 {vdd}
vdll_f vdd_dll_f 0 {vdd}
vbias_s vdd_bias_s 0 {vdd}
vbias_f vdd_bias_f 0 {vdd}
vsync vdd_sync 0 {vdd}
vseq vdd_seq 0 {vdd}
vlines vdd_lines 0 {vdd}
vddl vddl 0 {vdd}

* 1 ghz reference through 100 ohm with 40 ps edges, as in the channel deck
vref ref_src 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
rref ref_src ref_clk 100

* a short reset gives every latch its start; the loops start from their locked vctrl (.ic below)
vrst rst_src 0 pwl(0 0 0.5n 0 0.54n {vdd})
rrst rst_src rst_n 200

* one hit after the idle window, and ack from the logic 10 ns later
vhit hit_src 0 pwl(0 0 36.000n 0 36.040n {vdd} 38.000n {vdd} 38.040n 0)
rhit hit_src hit 200
vack ack_src 0 pwl(0 0 46.000n 0 46.040n {vdd} 48.000n {vdd} 48.040n 0)
rack ack_src ack 200

xclock ref_clk ref_s_p ref_s_n ref_f_p ref_f_n ref_sync vdd_clock 0 clock_buffer
xrep_s ref_s_p ref_s_n rep_s_ref rep_s_dly vbn_s vbp_s vdd_rep_s 0 replica_slow
xrep_f ref_f_p ref_f_n rep_f_ref rep_f_dly vbn_f vbp_f vdd_rep_f 0 replica_fast
xdll_slow rep_s_ref rep_s_dly rst_n vbn_s vbp_s vctrl_s vdd_dll_s 0 dll_control
xdll_fast rep_f_ref rep_f_dly rst_n vbn_f vbp_f vctrl_f vdd_dll_f 0 dll_control
xsync hit ref_sync vbn_f vbp_f reset arm start_p start_n stop_p stop_n stop_out vdd_sync 0 synchroniser
xsequence done hit ack rst_n reset arm word_valid ready vdd_seq 0 sequencer

* The array's own replica chains rest here, with their inputs tied, because the running copies above
* need supplies of their own. They add their starving gates to the bias nets and their leakage to vlines.
xarray start_p start_n stop_p stop_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22
+ therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35
+ therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ done reset 0 vdd_lines rest_s_ref rest_s_dly 0 vdd_lines rest_f_ref rest_f_dly vbn_s vbp_s vbn_f vbp_f
+ vdd_lines 0 array

* bias share of each loop: a copy of the replica bias on the same vctrl, its pump output on a diode
xcopy_s vctrl_s copy_vbn_s copy_vbp_s copy_ibias_s vdd_bias_s 0 replica_bias
xcopy_f vctrl_f copy_vbn_f copy_vbp_f copy_ibias_f vdd_bias_f 0 replica_bias
xcopy_diode_s copy_ibias_s copy_ibias_s 0 0 sg13_lv_nmos w=8u l=1u ng=4
xcopy_diode_f copy_ibias_f copy_ibias_f 0 0 sg13_lv_nmos w=8u l=1u ng=4

* logic inputs; the thermometer outputs are static at rest and their inputs are left out
xgray stop_read stop_out vddl 0 sg13g2_inv_1
xvalid valid_read word_valid vddl 0 sg13g2_inv_1
xready ready_read ready vddl 0 sg13g2_inv_1

* locked control voltages of the dll benches at tt
.ic v(vctrl_s)=0.504 v(vctrl_f)=0.527

.options method=gear reltol=1e-3 klu
.tran 20p 53n
.save v(vdd_clock) v(hit) v(vctrl_s) v(vctrl_f) i(vclock) i(vrep_s) i(vrep_f) i(vdll_s) i(vdll_f)
+ i(vbias_s) i(vbias_f) i(vsync) i(vseq) i(vlines) v(word_valid)
.control
run
write power.raw
.endc
.end
