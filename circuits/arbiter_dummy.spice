.subckt arbiter_dummy d_p d_n clk vdd vss
* tap buffers and the core's input gates, so that the end tiles load their cells as a tile does
xtap_dp d_p dp_b vdd vss tap_buffer
xtap_dn d_n dn_b vdd vss tap_buffer
xtap_ck clk ck_b vdd vss tap_buffer
xload dp_b dn_b ck_b vdd vss arbiter_load
.ends
