.subckt arbiter_core d_p d_n clk q qb vdd vss
* data buffer load
* The data must reach the input pair later than clk by the integration time of the latch,
* so the data buffers drive about 1.5 times the clock load. These gates set the aperture offset.
xload_dp_t vss d_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ trimmed to an aperture offset near 0 ps at tt
xload_dn_t vss d_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ as xload_dp_t
xload_dp_p vdd d_p vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4 $ 1.2:1 with xload_dp_t keeps both edges alike
xload_dn_p vdd d_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4 $ as xload_dp_p

* strongarm latch
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ twice the input pair
xin_p x d_p tail vss sg13_lv_nmos w=1u l=0.13u ng=2 $ gmid table nmos, l=0.13, gm/id=10.6 at the 0.6 v crossing
xin_n y d_n tail vss sg13_lv_nmos w=1u l=0.13u ng=2 $ as xin_p
xlatn_a sa_a sa_b x vss sg13_lv_nmos w=1u l=0.13u ng=2 $ regeneration, gmid table nmos, l=0.13, gm/id=10.6
xlatn_b sa_b sa_a y vss sg13_lv_nmos w=1u l=0.13u ng=2 $ as xlatn_a
xlatp_a sa_a sa_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2 $ gmid table pmos, l=0.13, gm/id=9.5 at 0.6 v
xlatp_b sa_b sa_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2 $ as xlatp_a
xshort x vdd y vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ data that turns after the clock would leave one side floating and the latch stuck
xpre_a sa_a clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ precharge within 300 ps of line reset
xpre_b sa_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as xpre_a
xpre_x x clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ clears x, without it the last decision biases the next
xpre_y y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as xpre_x

* output buffers keep the latch state off the strongarm nodes
xset1_p set sa_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 $ light load on sa_a, 2:1 for equal edges
xset1_n set sa_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ two minimum fingers
xclr1_p clr sa_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 $ as xset1_p
xclr1_n clr sa_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ as xset1_n
xset2_p set_n set vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ fan-out 2.7
xset2_n set_n set vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2 $ 2:1 for equal edges
xclr2_p clr_n clr vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ as xset2_p
xclr2_n clr_n clr vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2 $ as xset2_n

* nand sr latch, set_n low gives q high
xsr_ps q set_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ drives the thermometer wire
xsr_pqb q qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ as xsr_ps
xsr_ns q set_n sr_s vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ two in series, same pull-down as the pull-up
xsr_nqb sr_s qb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ as xsr_ns
xsr_pc qb clr_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ as xsr_ps
xsr_pq qb q vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ as xsr_ps
xsr_nc qb clr_n sr_c vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ as xsr_ns
xsr_nq sr_c q vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ as xsr_ns
.ends
