.subckt sequencer done hit ack rst_n reset arm word_valid ready vdd vss
* channel reset
xcl_p clear rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* 2:1 for equal edges, control path with no timing need
xcl_n clear rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xcl_p
xrn_p run clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xcl_p
xrn_n run clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xcl_p

* input inversions
xak_p ack_b ack vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xcl_p
xak_n ack_b ack vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xcl_p
xht_p hit_b hit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xcl_p
xht_n hit_b hit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xcl_p

* re-arm request: acked, ack low, hit low, not in reset
xrq_p1 rearm_b acked vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* four-input nand, pmos 1 um each
xrq_p2 rearm_b ack_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xrq_p1
xrq_p3 rearm_b hit_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xrq_p1
xrq_p4 rearm_b run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xrq_p1
xrq_n1 rearm_b acked rq_1 vss sg13_lv_nmos w=1u l=0.13u ng=2
* four-high stack at twice the inverter nmos, re-arm timing is not critical
xrq_n2 rq_1 ack_b rq_2 vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xrq_n1
xrq_n3 rq_2 hit_b rq_3 vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xrq_n1
xrq_n4 rq_3 run vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xrq_n1
xrq_ip rearm rearm_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xcl_p
xrq_in rearm rearm_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xcl_p

* busy latch, set by done or the channel reset
xby_p1 by_1 done vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* three-high pmos stack at twice the inverter pmos, set by done well ahead of any deadline
xby_p2 by_2 clear by_1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xby_p1
xby_p3 busy_b busy by_2 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xby_p1
xby_n1 busy_b done vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* nor pull-down, one device on
xby_n2 busy_b clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xby_n3 busy_b busy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xbz_p1 bz_1 rearm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* two-high pmos stack, as xby_p1
xbz_p2 busy busy_b bz_1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xbz_p1
xbz_n1 busy rearm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xbz_n2 busy busy_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1

* reset pulse width
xdl1_p dl1 busy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* drives the rc, on-resistance under a tenth of the resistor
xdl1_n dl1 busy vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xdl1_p
xdl_r dl1 rc vss rppd w=0.5u l=34u
* rppd, 260 ohm/sq and 68 squares: about 18 kohm, a poly rc moves less over corners than gate delays
xdl_c rc vss cap_cmim w=4.5u l=4.5u
* cap_cmim 4.5 x 4.5 um, about 30 ff with the xdl2 gate: rc near 0.5 ns, so the pulse is about 0.75 ns at tt
xdl2_p dl2 rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* 2:1, the slow rc edge sees one small gate
xdl2_n dl2 rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xdl2_p
xdl3_p dl3 dl2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* restores a sharp edge after the rc
xdl3_n dl3 dl2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xdl3_p
xdl6_p timed dl3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xdl3_p
xdl6_n timed dl3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xdl3_p
xdl7_p timed_b timed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xdl3_p
xdl7_n timed_b timed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xdl3_p

* word_valid waits for the reset driver to release the lines
xvl1_p vl_1 timed vdd vdd sg13_lv_pmos w=0.5u l=0.6u ng=2
* long channel, about 0.1 ns after timed so word_valid follows the line release
xvl1_n vl_1 timed vss vss sg13_lv_nmos w=0.25u l=0.6u ng=2
* as xvl1_p
xvl2_p valid_timed vl_1 vdd vdd sg13_lv_pmos w=0.5u l=0.6u ng=2
* as xvl1_p
xvl2_n valid_timed vl_1 vss vss sg13_lv_nmos w=0.25u l=0.6u ng=2
* as xvl1_p

* reset: busy and not yet timed, or the channel reset
xpu_p1 pulse_b busy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* nand, as xrq_p1
xpu_p2 pulse_b timed_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xpu_p1
xpu_n1 pulse_b busy pu_1 vss sg13_lv_nmos w=1u l=0.13u ng=2
* two-high stack at 1 um
xpu_n2 pu_1 timed_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xpu_n1
xpo_p pulse pulse_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xcl_p
xpo_n pulse pulse_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xcl_p
xrs_p1 rs_1 pulse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* two-high pmos stack, as xby_p1
xrs_p2 reset_b clear rs_1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xrs_p1
xrs_n1 reset_b pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xrs_n2 reset_b clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1

* reset driver, 150 fF of reset gates and wire
xrd1_p rd_1 reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* first stage of a taper of about three to the driver
xrd1_n rd_1 reset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xrd1_p
xrd2_p rd_2 rd_1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
* taper of three
xrd2_n rd_2 rd_1 vss vss sg13_lv_nmos w=3u l=0.13u ng=4
* as xrd2_p
xrd3_p reset rd_2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
* about 30 ps edges into 150 ff of reset gates and wire
xrd3_n reset rd_2 vss vss sg13_lv_nmos w=10u l=0.13u ng=10
* as xrd3_p
cw_reset reset vss 20f

* acked latch, set by ack while the word is valid or by the channel reset
xsa_p1 set_ack_b ack vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* three-input nand, as xrq_p1
xsa_p2 set_ack_b busy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsa_p1
xsa_p3 set_ack_b timed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsa_p1
xsa_n1 set_ack_b ack sa_1 vss sg13_lv_nmos w=1u l=0.13u ng=2
* three-high stack at 1 um
xsa_n2 sa_1 busy sa_2 vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsa_n1
xsa_n3 sa_2 timed vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsa_n1
xsb_p1 set_ack set_ack_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xrq_p1
xsb_p2 set_ack run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xrq_p1
xsb_n1 set_ack set_ack_b sb_1 vss sg13_lv_nmos w=1u l=0.13u ng=2
* two-high stack at 1 um
xsb_n2 sb_1 run vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsb_n1

* acked latch clears once busy and timed are both low
xca_p1 ca_1 busy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xby_p1
xca_p2 ca_2 timed ca_1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xby_p1
xca_p3 clear_ack clear ca_2 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xby_p1
xca_n1 clear_ack busy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xca_n2 clear_ack timed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xca_n3 clear_ack clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1

xak1_p ak_1 set_ack vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xbz_p1
xak2_p acked_b acked ak_1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xbz_p1
xak1_n acked_b set_ack vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xak2_n acked_b acked vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xal1_p al_1 clear_ack vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xbz_p1
xal2_p acked acked_b al_1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xbz_p1
xal1_n acked clear_ack vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xal2_n acked acked_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1

* word valid: busy, timed, not acked
xwv_p1 wv_b busy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsa_p1
xwv_p2 wv_b valid_timed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsa_p1
xwv_p3 wv_b acked_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsa_p1
xwv_n1 wv_b busy wv_1 vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsa_n1
xwv_n2 wv_1 valid_timed wv_2 vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsa_n1
xwv_n3 wv_2 acked_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsa_n1
xwo_p word_valid wv_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* drives the logic input and its wire
xwo_n word_valid wv_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xwo_p
cw_word_valid word_valid vss 5f

* armed: neither busy nor acked
xar_p1 ar_1 busy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xbz_p1
xar_p2 armed acked ar_1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xbz_p1
xar_n1 armed busy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xar_n2 armed acked vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xby_n1
xab_p armed_b armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xcl_p
xab_n armed_b armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xcl_p
xam_p arm armed_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* drives the hit latch switches and the wire, as xwo_p
xam_n arm armed_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xam_p
xry_p ready armed_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xwo_p
xry_n ready armed_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xwo_p
cw_arm arm vss 5f
cw_ready ready vss 5f
.ends
