.subckt delay_cell in_p in_n out_p out_n rst vbn vbp vdd vss
* the inverters cross over, so out_p rises with in_p and every p rail carries the front

* in_p to out_n
xsp_a sp_a vbp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6
* starver 2x the nmos one for equal rise and fall; 1.5x the first size for the 7 to 10 ff of drawn wiring, since 2x slowed the bias
* poles until the slow loop rang at ff 1.32 v 0 c
xp_a out_n in_p sp_a vdd sg13_lv_pmos w=3u l=0.13u ng=2
* switch wide enough that the starver, not the switch, sets the delay; 2x the first size, which capped the drawn cell near 103 ps at ss even with 3x starvers
xn_a out_n in_p sn_a vss sg13_lv_nmos w=1.6u l=0.13u ng=2
* switch, half the pmos width for its mobility
xsn_a sn_a vbn vss vss sg13_lv_nmos w=6u l=0.26u ng=6
* starver, l=0.26 for output resistance without losing the ss floor; six fingers keep the row height

* in_n to out_p
xsp_b sp_b vbp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6
* as xsp_a
xp_b out_p in_n sp_b vdd sg13_lv_pmos w=3u l=0.13u ng=2
* as xp_a
xn_b out_p in_n sn_b vss sg13_lv_nmos w=1.6u l=0.13u ng=2
* as xn_a
xsn_b sn_b vbn vss vss sg13_lv_nmos w=6u l=0.26u ng=6
* as xsn_a

* weak cross-coupled pair
xk_p out_p out_n vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=2
* weak, a twentieth of a switch, only holds the pair complementary
xk_n out_n out_p vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=2
* as xk_p; it also lifts out_n while rst holds out_p low

* reset
xr_p out_p rst vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
* beats the starved pull-up, clears a cell within one cell delay; grown with the starvers
.ends
