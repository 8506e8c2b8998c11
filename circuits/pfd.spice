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
* clears au within the reset, off the pulse path
xmu4 qbu au vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* ends the reset cycle; 4u and 3u below keep the up and dn clock to output alike, and narrower
* stacks moved the pump offset at ff_cold by +0.5 ps
xmu5 qbu ref nu1 vss sg13_lv_nmos w=3u l=0.13u ng=2
* 3u stack sets clock to output, matched on dly
xmu6 nu1 au vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* as xmu5
* weak keeper: qbu holds its state for a whole cycle at 85 c
xmu10 qbu u1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
* weak, so xmu5 and xmu6 override it
xmu11 qbu u1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* weak, so xmu4 overrides it

* up enable: rises four gates after qbu falls, falls one gate after qbu rises
xmu20 u1 qbu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* logic ratio, drives the keeper, the delay pair and the enable nand
xmu21 u1 qbu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmu20
xmu22 u2 u1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
* small: the delay pair is the part of the pulse that is subtracted
xmu23 u2 u1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmu22
xmu24 u3 u2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
* as xmu22
xmu25 u3 u2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmu22
xmu26 xu u1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* the enable rises on the first input, so its pull-ups can be small
xmu27 xu u3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xmu26
xmu28 xu u1 nu4 vss sg13_lv_nmos w=2u l=0.13u ng=2
* 2u stack: a slow fall of xu leaves the output a runt at ss
xmu29 nu4 u3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xmu28

* up output, nor of the enable and resk
xmu12 pu5 resk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* 4u series pair: up must near the rail within the 60 ps before resk at ss
xmu14 up xu pu5 vdd sg13_lv_pmos w=4u l=0.13u ng=2
* as xmu12
xmu13 up xu vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* holds up low outside the pulse, off the timing path
xmu15 up resk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* fast falling edge: a slow one met the pump's up and dn drivers unequally (+31 ps at tt)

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
xmd10 qbd d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
* as xmu10
xmd11 qbd d1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* as xmu11

* dn enable and output, as up
xmd20 d1 qbd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xmd21 d1 qbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xmd22 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xmd23 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xmd24 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xmd25 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xmd26 xd d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmd27 xd d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
xmd28 xd d1 nd4 vss sg13_lv_nmos w=2u l=0.13u ng=2
xmd29 nd4 d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmd12 pd5 resk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmd14 dn xd pd5 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmd13 dn xd vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmd15 dn resk vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* reset ramp: charged through the rppd once both flip-flops are set
* the resistor and the detecting inverter spread less over corners than the enable delay that
* is subtracted from them, which keeps the overlap inside 60 to 100 ps at every corner
xmr1 pr1 qbd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* two 1u stacks of opposite order, so qbu and qbd carry the same load; 1u is well below the
* resistor, so the ramp follows the rppd
xmr2 pr2 qbu pr1 vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xmr1
xmr13 pr3 qbu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xmr1
xmr14 pr2 qbd pr3 vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xmr1
xrr pr2 ramp vss rppd w=0.5u l=25u
* about 13 kohm, sets the pulse
xmr3 ramp qbu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* empties the ramp as soon as either flip-flop clears
xmr4 ramp qbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xmr3
xmr5 rb ramp vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=2
* its gate is most of the ramp capacitance; nmos-heavy, so it trips low on the ramp, where the
* ramp time spreads least against the enable delay
xmr6 rb ramp vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmr5
xmr7 resk rb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* drives both output nors
xmr8 resk rb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
* as xmr7
xmr9 res rb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* flip-flop clear, off the pulse path
xmr10 res rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* holds res high under reset, off the timing path
xmr11 res rb nr1 vss sg13_lv_nmos w=1u l=0.13u ng=2
* res falls only after the ramp has emptied, off the critical edge
xmr12 nr1 rst_n vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmr11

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
cw_resk resk vss 1f
cw_ramp ramp vss 0.5f
cw_up up vss 1f
cw_dn dn vss 1f
.ends
