.subckt replica_bias vctrl vbn vbp ibias vdd vss
xcopy vbp vctrl vss vss sg13_lv_nmos w=16u l=0.26u ng=16
* four times the starving nmos, so vctrl sees a small gate and vbn tracks vctrl
xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=32u l=0.26u ng=16
* four starving pmos, so each line pmos carries a quarter of the copy current
xmirror_p vbn vbp vdd vdd sg13_lv_pmos w=32u l=0.26u ng=16
* as xdiode_p, feeds the nmos diode with the same current
xdiode_n vbn vbn vss vss sg13_lv_nmos w=16u l=0.26u ng=16
* four starving nmos; its 1/gm keeps the vbn pole far above the loop crossover
xpump_copy ibias vbp vdd vdd sg13_lv_pmos w=1.34u l=0.26u ng=2
* a sixth of one starving pmos: loop gain 0.13 to 0.2 a cycle, and at ff the slew from the ceiling overshoots by 0.3 ns, not 2.4

* wire estimates
cw_vbp vbp vss 5f
cw_vbn vbn vss 5f
.ends
