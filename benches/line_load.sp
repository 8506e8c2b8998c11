* starving gates of one line, 50 cells with head and tail, two of each kind a cell
.subckt line_load vbn vbp vdd vss
xn vss vbn vss vss sg13_lv_nmos w=600u l=0.26u ng=600
xp vdd vbp vdd vdd sg13_lv_pmos w=1200u l=0.26u ng=600
cw_vbn vbn vss 50f
cw_vbp vbp vss 50f
.ends
