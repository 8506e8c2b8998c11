.subckt tap_buffer in out vdd vss
* the arbiter takes its inputs through this cell too, so a replica tap loads its cell as a line tap does
xp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
* 2:1 for equal edges, about 1.5 ff on the rail
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* two minimum fingers
xp2 out mid vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
* fan-out 2.7 from the first stage
xn2 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2
* 2:1 for equal edges
.ends
