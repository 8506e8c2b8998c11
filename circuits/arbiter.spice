.subckt arbiter d_p d_n clk q qb vdd vss
* tap buffers, the same cell as the replica taps; each is drawn beside the cell that drives it, and its
* second stage drives the run across the row to the core
xtap_dp d_p dp_b vdd vss tap_buffer
xtap_dn d_n dn_b vdd vss tap_buffer
xtap_ck clk ck_b vdd vss tap_buffer
xcore dp_b dn_b ck_b q qb vdd vss arbiter_core
.ends
