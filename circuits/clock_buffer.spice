.subckt clock_buffer ref_clk ref_s_p ref_s_n ref_f_p ref_f_n ref_sync vdd vss
* input stage
xin_p clk_b ref_clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* pmos twice the nmos for equal edges
xin_n clk_b ref_clk vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* drives the two pairs, so twice a branch input
cw_clk_b clk_b vss 3f

* slow pair, p path
xs_p1p s_p1 clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* one branch input, smallest 2:1 inverter
xs_p1n s_p1 clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xs_p1p
xs_p2p s_p2 s_p1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
* skewed 4:1, so the third inversion costs no more than the pass gate of the n path
xs_p2n s_p2 s_p1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=2
* as xs_p2p
xs_p3p ref_s_p s_p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* drives one cell input pair side and the wire, 30 ps edges
xs_p3n ref_s_p s_p2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xs_p3p

* slow pair, n path
* an always-on pass gate stands in for the missing inversion
xs_tgn clk_b vdd s_n0 vss sg13_lv_nmos w=2u l=0.13u ng=2
* as wide as the input pmos, so the pass gate delays like one inverter
xs_tgp clk_b vss s_n0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=2
* small pmos only lifts the high level above vdd minus vth
xs_n1p s_n1 s_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xs_p1p
xs_n1n s_n1 s_n0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xs_p1p
xs_n2p ref_s_n s_n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xs_p3p
xs_n2n ref_s_n s_n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xs_p3p

* slow pair, alignment
* weak cross-coupled inverters pull the two paths together at 50 %
xs_kap s_n1 s_p2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
* under half the path drive, so it aligns the edges without holding them
xs_kan s_n1 s_p2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
* as xs_kap
xs_kbp s_p2 s_n1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
* as xs_kap
xs_kbn s_p2 s_n1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
* as xs_kap
cw_ref_s_p ref_s_p vss 4f
cw_ref_s_n ref_s_n vss 4f

* fast pair, p path
xf_p1p f_p1 clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xs_p1p
xf_p1n f_p1 clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xs_p1p
xf_p2p f_p2 f_p1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
* as xs_p2p
xf_p2n f_p2 f_p1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=2
* as xs_p2p
xf_p3p ref_f_p f_p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xs_p3p
xf_p3n ref_f_p f_p2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xs_p3p

* fast pair, n path
xf_tgn clk_b vdd f_n0 vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xs_tgn
xf_tgp clk_b vss f_n0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=2
* as xs_tgp
xf_n1p f_n1 f_n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xs_p1p
xf_n1n f_n1 f_n0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xs_p1p
xf_n2p ref_f_n f_n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xs_p3p
xf_n2n ref_f_n f_n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xs_p3p

* fast pair, alignment
xf_kap f_n1 f_p2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
* as xs_kap
xf_kan f_n1 f_p2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
* as xs_kap
xf_kbp f_p2 f_n1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
* as xs_kap
xf_kbn f_p2 f_n1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
* as xs_kap
cw_ref_f_p ref_f_p vss 4f
cw_ref_f_n ref_f_n vss 4f

* synchroniser branch, two stages straight from the input
* Four stages behind the input inverter put stop_out 1.2 ns after the reference edge at ss_cold, past
* the window in which the logic's Gray count is stable, so this branch skips the shared input stage.
xy_1p y_1 ref_clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* 2:1, fan-out about three into the output stage, a light extra load on the input pin
xy_1n y_1 ref_clk vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2
* as xy_1p
xy_2p ref_sync y_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* drives the sampler tail and precharge gates and the gate clock nand and pass gate, about 25 ff
xy_2n ref_sync y_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xy_2p
cw_ref_sync ref_sync vss 4f
.ends
