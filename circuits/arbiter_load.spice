.subckt arbiter_load d_p d_n clk vdd vss
* data buffer load
* The data must reach the input pair later than clk by the integration time of the latch,
* so the data buffers drive about 1.5 times the clock load. These gates set the aperture offset.
xload_dp_t vss d_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ trimmed to an aperture offset near 0 ps at tt
xload_dn_t vss d_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ as xload_dp_t
xload_dp_p vdd d_p vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4 $ 1.2:1 with xload_dp_t keeps both edges alike
xload_dn_p vdd d_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4 $ as xload_dp_p

* gates of the strongarm input stage, as loads
xtail vss clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as the arbiter's tail
xin_p vss d_p vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ as the arbiter's input pair
xin_n vss d_n vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ as xin_p
xpre_a vdd clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as the arbiter's precharge
xpre_b vdd clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as xpre_a
xpre_x vdd clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as xpre_a
xpre_y vdd clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as xpre_a
.ends
