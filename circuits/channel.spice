.subckt channel vdd vss ref_clk hit rst_n ack therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 stop_out word_valid ready
xclock ref_clk ref_s_p ref_s_n ref_f_p ref_f_n ref_sync vdd vss clock_buffer
xdll_slow rep_s_ref rep_s_dly rst_n vbn_s vbp_s vctrl_s vdd vss dll_control
xdll_fast rep_f_ref rep_f_dly rst_n vbn_f vbp_f vctrl_f vdd vss dll_control
xsync hit ref_sync vbn_f vbp_f reset arm start_p start_n stop_p stop_n stop_out vdd vss synchroniser
xarray start_p start_n stop_p stop_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 done reset ref_s_p ref_s_n rep_s_ref rep_s_dly ref_f_p ref_f_n rep_f_ref rep_f_dly vbn_s vbp_s vbn_f vbp_f vdd vss array
xsequence done hit ack rst_n reset arm word_valid ready vdd vss sequencer
.ends
