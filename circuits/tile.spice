.subckt tile s_in_p s_in_n s_out_p s_out_n f_in_p f_in_n f_out_p f_out_n q qb rst vbn_s vbp_s vbn_f vbp_f vdd vss
xslow s_in_p s_in_n s_out_p s_out_n rst vbn_s vbp_s vdd vss delay_cell
xfast f_in_p f_in_n f_out_p f_out_n rst vbn_f vbp_f vdd vss delay_cell
xdecide s_out_p s_out_n f_out_p q qb vdd vss arbiter
.ends
