.subckt arbiter_dummy d_p d_n clk vdd vss
* tap buffers, identical on all three inputs
xbuf1_dp dp_i d_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 $ 2:1 for equal edges, about 1.5 ff on the rail
xbuf1_dn dn_i d_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 $ as xbuf1_dp
xbuf1_ck ck_i clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 $ as xbuf1_dp
xbuf1n_dp dp_i d_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ two minimum fingers
xbuf1n_dn dn_i d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ as xbuf1n_dp
xbuf1n_ck ck_i clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ as xbuf1n_dp

xbuf2_dp dp_b dp_i vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ fan-out 2.7 from the first stage
xbuf2_dn dn_b dn_i vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ as xbuf2_dp
xbuf2_ck ck_b ck_i vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ as xbuf2_dp
xbuf2n_dp dp_b dp_i vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2 $ 2:1 for equal edges
xbuf2n_dn dn_b dn_i vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2 $ as xbuf2n_dp
xbuf2n_ck ck_b ck_i vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2 $ as xbuf2n_dp

* data buffer load
* The data must reach the input pair later than ck_b by the integration time of the latch,
* so the data buffers drive about 1.5 times the clock load. These gates set the aperture offset.
xload_dp_t vss dp_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ trimmed to an aperture offset near 0 ps at tt
xload_dn_t vss dn_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ as xload_dp_t
xload_dp_p vdd dp_b vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4 $ 1.2:1 with xload_dp_t keeps both edges alike
xload_dn_p vdd dn_b vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4 $ as xload_dp_p

* gates of the strongarm input stage, as loads
xtail vss ck_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as the arbiter's tail
xin_p vss dp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ as the arbiter's input pair
xin_n vss dn_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ as xin_p
xpre_a vdd ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as the arbiter's precharge
xpre_b vdd ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as xpre_a
xpre_x vdd ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as xpre_a
xpre_y vdd ck_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 $ as xpre_a
.ends
