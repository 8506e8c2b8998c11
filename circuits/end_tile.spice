.subckt end_tile s_in_p s_in_n s_out_p s_out_n f_in_p f_in_n f_out_p f_out_n rst vbn_s vbp_s vbn_f vbp_f vdd vss
* a tile whose arbiter is a dummy load; it heads and tails the lines
xslow s_in_p s_in_n s_out_p s_out_n rst vbn_s vbp_s vdd vss delay_cell
xfast f_in_p f_in_n f_out_p f_out_n rst vbn_f vbp_f vdd vss delay_cell
xload s_out_p s_out_n f_out_p vdd vss arbiter_dummy
.ends
