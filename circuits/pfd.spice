.subckt pfd ref dly rst_n up dn vdd vss

* reset and clock inversions, minimum inverters
xmi1 rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* minimum size, rst only clears the start mask
xmi2 rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* half the pmos width for its mobility
xmi3 refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* minimum size, refb only clocks the second mask stage
xmi4 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmi2
* dummy on dly, so both inputs carry the same gates
xmi5 dlyb dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xmi3
xmi6 dlyb dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmi4
xmi7 dlyx dly vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xmm2
xmi8 dlyx dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* stands in for the clock gates of the first mask stage on ref

* up flip-flop, set by ref once the mask is open
xmu0 pu0 qbo vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* the closed mask blocks the precharge, so the first ref edge finds au low
* precharge stack 3u: au must charge within the low phase after a late reset release at ss
xmu1 pu1 res pu0 vdd sg13_lv_pmos w=3u l=0.13u ng=2
* as xmu0
xmu2 au ref pu1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
* as xmu0
xmu3 au res vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2u discharge and 4u pull-up: two of the three reset-loop stages
xmu4 qbu au vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* reset-loop stage, wide for a short reset pulse
xmu5 qbu ref nu1 vss sg13_lv_nmos w=3u l=0.13u ng=2
* 3u stack sets clock to output, matched on dly
xmu6 nu1 au vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* as xmu5
* weak keeper: qbu holds its state for a whole cycle at 85 c
xmu10 qbu up vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
* weak, so xmu5 and xmu6 override it
xmu11 qbu up vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* weak, so xmu4 overrides it
xmu12 up qbu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* 1:1 with xmu13, so the fall is the faster edge
xmu13 up qbu vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* output inverter drives the pump switch logic, 2u nmos shortens the falling edge that ends the overlap

* dn flip-flop, same as up, enabled once the mask has taken its first ref edge
* the enable follows a ref edge, so a reset release at any phase lets dn take the dly edge
* after that ref edge and up the ref edge after it
xmd0 pd0 qbm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* as xmu0, so ref and dly see the same flip-flop
xmd1 pd1 res pd0 vdd sg13_lv_pmos w=3u l=0.13u ng=2
* as xmu1
xmd2 ad dly pd1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
* as xmu2
xmd3 ad res vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xmu3
xmd4 qbd ad vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* as xmu4
xmd5 qbd dly nd1 vss sg13_lv_nmos w=3u l=0.13u ng=2
* as xmu5
xmd6 nd1 ad vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* as xmu6
xmd10 qbd dn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
* as xmu10
xmd11 qbd dn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* as xmu11
xmd12 dn qbd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmu12
xmd13 dn qbd vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xmu13

* reset: oai21 straight from both storage nodes keeps the reset loop to three stages
* 8u series pmos: the rising res edge sets most of the overlap
xmr1 res rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* pulls res high only under reset, off the timing path
xmr2 res qbu pr1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
* wide for a fast rising res edge
xmr3 pr1 qbd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* as xmr2
xmr4 res qbu nr1 vss sg13_lv_nmos w=1u l=0.13u ng=2
* res falls only after the overlap has ended, off the critical edge
xmr5 res qbd nr1 vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmr4
xmr6 nr1 rst_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* twice xmr4, in series with the parallel pair

* start mask: the first ref edge after reset sets armed, the next falling edge opens the mask
* 0.5u throughout: off the timing path, light load on ref
xmm1 pm1 rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* off the timing path
xmm2 am ref pm1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* light load on ref
xmm3 am rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmm1
xmm4 qbm am vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xmm1
xmm5 qbm ref nm1 vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmm2
xmm6 nm1 am vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmm1
xmm7 armed qbm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xmm1
xmm8 armed qbm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmm1
xmm9 qbm armed vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
* weak keeper, as xmu10
xmm10 qbm armed vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* weak keeper, as xmu11

xmo1 po1 rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as the first mask stage, off the timing path
xmo2 ao refb po1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* light load on refb
xmo3 ao rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmo1
xmo4 qbo ao vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xmo1
xmo5 qbo refb no1 vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmo2
xmo6 no1 ao no2 vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmo1
xmo7 no2 armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmo1
xmo8 open qbo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xmo1
xmo9 open qbo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmo1
xmo10 qbo open vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
* weak keeper, as xmu10
xmo11 qbo open vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* weak keeper, as xmu11

cw_res res vss 1f
cw_up up vss 1f
cw_dn dn vss 1f
.ends
