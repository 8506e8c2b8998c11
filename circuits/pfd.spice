.subckt pfd ref dly rst_n up dn vdd vss

* reset and clock inversions, minimum inverters
xmi1 rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xmi2 rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmi3 refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xmi4 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* dummy on dly, so both inputs carry the same gates
xmi5 dlyb dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xmi6 dlyb dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmi7 dlyx dly vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmi8 dlyx dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* stands in for the clock gates of the first mask stage on ref

* up flip-flop, set by ref once the mask is open
xmu0 pu0 qbo vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* the closed mask blocks the precharge, so the first ref edge finds au low
* precharge stack 3u: au must charge within the low phase after a late reset release at ss
xmu1 pu1 res pu0 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmu2 au ref pu1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmu3 au res vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2u discharge and 4u pull-up: two of the three reset-loop stages
xmu4 qbu au vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmu5 qbu ref nu1 vss sg13_lv_nmos w=3u l=0.13u ng=2
* 3u stack sets clock to output, matched on dly
xmu6 nu1 au vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* weak keeper: qbu holds its state for a whole cycle at 85 c
xmu10 qbu up vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xmu11 qbu up vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmu12 up qbu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmu13 up qbu vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* output inverter drives the pump switch logic, 2u nmos shortens the falling edge that ends the overlap

* dn flip-flop, same as up, enabled once the mask has taken its first ref edge
* the enable follows a ref edge, so a reset release at any phase lets dn take the dly edge
* after that ref edge and up the ref edge after it
xmd0 pd0 qbm vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmd1 pd1 res pd0 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmd2 ad dly pd1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmd3 ad res vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmd4 qbd ad vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmd5 qbd dly nd1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xmd6 nd1 ad vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmd10 qbd dn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xmd11 qbd dn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmd12 dn qbd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmd13 dn qbd vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* reset: oai21 straight from both storage nodes keeps the reset loop to three stages
* 8u series pmos: the rising res edge sets most of the overlap
xmr1 res rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xmr2 res qbu pr1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmr3 pr1 qbd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmr4 res qbu nr1 vss sg13_lv_nmos w=1u l=0.13u ng=2
xmr5 res qbd nr1 vss sg13_lv_nmos w=1u l=0.13u ng=2
xmr6 nr1 rst_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* start mask: the first ref edge after reset sets armed, the next falling edge opens the mask
* 0.5u throughout: off the timing path, light load on ref
xmm1 pm1 rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmm2 am ref pm1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmm3 am rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmm4 qbm am vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmm5 qbm ref nm1 vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmm6 nm1 am vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmm7 armed qbm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmm8 armed qbm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmm9 qbm armed vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xmm10 qbm armed vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

xmo1 po1 rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmo2 ao refb po1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmo3 ao rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmo4 qbo ao vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmo5 qbo refb no1 vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmo6 no1 ao no2 vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmo7 no2 armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmo8 open qbo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmo9 open qbo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmo10 qbo open vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xmo11 qbo open vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

cw_res res vss 1f
cw_up up vss 1f
cw_dn dn vss 1f
.ends
