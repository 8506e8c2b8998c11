.subckt dll_control ref dly rst_n vbn vbp vctrl vdd vss
xdetect ref dly rst_n up dn vdd vss pfd
xpump up dn vctrl ibias rst_n vdd vss charge_pump
xfilter vctrl vss cap_cmim w=22u l=22u
* 0.73 pf, loop gain 0.15 to 0.5 per cycle with the pump current of the delay table
xbias vctrl vbn vbp ibias vdd vss replica_bias
cw_up up vss 1f
cw_dn dn vss 1f
cw_vctrl vctrl vss 2f
.ends
