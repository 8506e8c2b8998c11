* the timestamp logic through d_cosim, included by the channel decks; make cosim compiles it

* pins in through bridges at vdd/2 with 10 ps delays
abridge_in [clk_logic rst_n ref_clk word_valid stop_out therm47 therm46 therm45 therm44 therm43 therm42
+ therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32 therm31 therm30 therm29
+ therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2
+ therm1 therm0]
+ [d_clk_logic d_rst_n d_ref_clk d_word_valid d_stop_out d_therm47 d_therm46 d_therm45 d_therm44 d_therm43
+ d_therm42 d_therm41 d_therm40 d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34 d_therm33
+ d_therm32 d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23
+ d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13
+ d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2
+ d_therm1 d_therm0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the logic and the reference's gray count; d_cosim adds 1 ns to every output unless delay is set
alogic [d_clk_logic d_rst_n d_ref_clk d_word_valid d_stop_out d_therm47 d_therm46 d_therm45 d_therm44
+ d_therm43 d_therm42 d_therm41 d_therm40 d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34
+ d_therm33 d_therm32 d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24
+ d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14
+ d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3
+ d_therm2 d_therm1 d_therm0]
+ [d_ack_logic d_logic_ready d_ts_valid d_overflow d_timestamp17 d_timestamp16 d_timestamp15 d_timestamp14
+ d_timestamp13 d_timestamp12 d_timestamp11 d_timestamp10 d_timestamp9 d_timestamp8 d_timestamp7 d_timestamp6
+ d_timestamp5 d_timestamp4 d_timestamp3 d_timestamp2 d_timestamp1 d_timestamp0 d_fine5 d_fine4 d_fine3
+ d_fine2 d_fine1 d_fine0 d_coarse11 d_coarse10 d_coarse9 d_coarse8 d_coarse7 d_coarse6 d_coarse5 d_coarse4
+ d_coarse3 d_coarse2 d_coarse1 d_coarse0] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/channel_logic.vvp"] delay=10p

* ack drives the channel through an output edge and a source resistor; the other outputs are for the post
abridge_out [d_ack_logic d_logic_ready d_ts_valid d_overflow d_timestamp17 d_timestamp16 d_timestamp15
+ d_timestamp14 d_timestamp13 d_timestamp12 d_timestamp11 d_timestamp10 d_timestamp9 d_timestamp8 d_timestamp7
+ d_timestamp6 d_timestamp5 d_timestamp4 d_timestamp3 d_timestamp2 d_timestamp1 d_timestamp0 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 d_coarse11 d_coarse10 d_coarse9 d_coarse8 d_coarse7 d_coarse6 d_coarse5
+ d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0]
+ [ack_drive logic_ready ts_valid overflow timestamp17 timestamp16 timestamp15 timestamp14 timestamp13
+ timestamp12 timestamp11 timestamp10 timestamp9 timestamp8 timestamp7 timestamp6 timestamp5 timestamp4
+ timestamp3 timestamp2 timestamp1 timestamp0 fine5 fine4 fine3 fine2 fine1 fine0 coarse11 coarse10 coarse9
+ coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
rack ack_drive ack 200
