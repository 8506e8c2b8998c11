.subckt cp_buffer inp inn out ibias vbp vdd vss

* nmos pair, covers the top of the window
xmn1 an inp tn vss sg13_lv_nmos w=16u l=1u ng=4
* wide pair in weak inversion keeps vgs near vth, l=1u for gain
xmn2 out inn tn vss sg13_lv_nmos w=16u l=1u ng=4
* as xmn1
xmnt tn ibias vss vss sg13_lv_nmos w=8u l=2u ng=4
* half the pump current: at lock the switched currents cancel on idle, and the buffer only carries
* their mismatch and restores idle between pulses; a quarter left idle 6 mV off and the offset at -2.0 ps
xmpl1 an an vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* 1:1 mirror load, l=1u for matching
xmpl2 out an vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* as xmpl1

* pmos pair, covers the bottom of the window
xmp1 ap inp tp tp sg13_lv_pmos w=32u l=1u ng=8
* twice the nmos pair width for a similar gm, gmid table pmos, l=1, gm/id=18
* bulk tied to source removes body effect, so the two pairs overlap at ss 1.08 v
xmp2 out inn tp tp sg13_lv_pmos w=32u l=1u ng=8
* as xmp1
xmpt tp vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4
* half the pump source, as xmnt
xmnl1 ap ap vss vss sg13_lv_nmos w=8u l=1u ng=4
* 1:1 mirror load, half the pmos load for mobility
xmnl2 out ap vss vss sg13_lv_nmos w=8u l=1u ng=4
* as xmnl1

xcc out vss cap_cmim w=16u l=16u
* compensation: sets the output pole well below the mirror poles

cw_tn tn vss 2f
cw_tp tp vss 2f
.ends
