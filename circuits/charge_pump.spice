.subckt charge_pump up dn vctrl ibias rst_n vdd vss

* current reference
xrf vdd ibias vss rppd w=0.5u l=230u
* floor 7 uA at tt, 5 uA at ss 1.08 v, 9 uA at ff
xmd nd ibias vss vss sg13_lv_nmos w=16u l=2u ng=8
* diode of every mirror below, 32 um2 so the up and down currents match within about 1 % (sigma)
xmdc ibias vbnc nd vss sg13_lv_nmos w=16u l=0.5u ng=8
* cascoded like the sink, so the diode and its copies see the same drain voltage

* cascode bias
xmb1 vbpc ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
* quarter current, same length as the diode
xmb2 vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=1u ng=2
* weak diode sets vbpc one overdrive below the source gate
xmb3 vbnc vbpc vdd vdd sg13_lv_pmos w=3u l=1u ng=2
* copies the quarter current without a loop through vbp, so no start-up state
xmb4 vbnc vbnc vss vss sg13_lv_nmos w=1u l=2u ng=1
* weak diode sets vbnc one overdrive above the sink gate

* pmos reference, low-voltage cascode
xmr ncr ibias vss vss sg13_lv_nmos w=16u l=2u ng=8
* same size and drain voltage as the sink
xmrc vbp vbnc ncr vss sg13_lv_nmos w=16u l=0.5u ng=8
* same as the sink cascode
xmpr pcr vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=8
* same as the source
xmprc vbp vbpc pcr vdd sg13_lv_pmos w=48u l=0.5u ng=8
* same as the source cascode

* source
xmps ps vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=8
* 1:1 with the reference, four times the area of the first cut for matching at the same overdrive
xmpsc sp vbpc ps vdd sg13_lv_pmos w=48u l=0.5u ng=8
* wide cascode keeps the up current within 3 % up to 0.8 v at ss 1.08 v

* sink
xmns ns ibias vss vss sg13_lv_nmos w=16u l=2u ng=8
* 1:1 with the diode
xmnsc sn vbnc ns vss sg13_lv_nmos w=16u l=0.5u ng=8
* wide cascode keeps the down current within 2 % down to 0.3 v

* reset bleeder
xmk nk ibias vss vss sg13_lv_nmos w=12u l=2u ng=6
* three quarters of the pump current: vctrl settles where the source has lost a quarter, at the top of its compliance
xmkc nkc vbnc nk vss sg13_lv_nmos w=12u l=0.5u ng=6
* three quarters of xmnsc, as xmk is of xmns
xmks vctrl rst nkc vss sg13_lv_nmos w=1u l=0.13u ng=2
* small switch, vctrl sits high under reset

* steering switches
* small switches: the source and sink set the current, the switches only steer it
xmsu vctrl upc sp vdd sg13_lv_pmos w=2u l=0.13u ng=2
* 0.26 v drop at 60 uA and 1.2 v, inside the source headroom up to vctrl 0.75 v
xmsui idle upt sp vdd sg13_lv_pmos w=2u l=0.13u ng=2
* matched to xmsu, so sp sees the same drop on either branch
xmsd vctrl dnt sn vss sg13_lv_nmos w=1u l=0.13u ng=2
* 0.2 v drop at 60 uA, inside the sink headroom down to vctrl 0.35 v
xmsdi idle dnc sn vss sg13_lv_nmos w=1u l=0.13u ng=2
* matched to xmsd, so sn sees the same drop on either branch

* gate loads of the other switch type, so all four switch gates carry the same load
* the two on vctrl are driven in antiphase to its switches and take back part of their feedthrough
xlu1 idle upc idle vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmsd
xlu2 vctrl upt vctrl vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* half of xmsd: source and drain both on vctrl
xld1 idle dnt idle vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmsu
xld2 vctrl dnc vctrl vdd sg13_lv_pmos w=1u l=0.13u ng=2
* half of xmsu

* reset forces up on
xmi1 rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* minimum size, rst only moves at reset
xmi2 rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* half the pmos width for its mobility

* up driver
* each switch pair is fed by an inverter and a pass gate from one node, whose outputs cross together,
* then by a skewed inverter on each gate, so the pair makes before it breaks and its tail never moves far
xmo1 no1 up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* nor input as the dn driver's, so the pfd sees equal loads
xmo2 nu rst no1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmo1, the series pair of the nor
xmo3 nu up vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* logic ratio, half of xmo1
xmo4 nu rst vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmo3
xmo5 bu nu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* logic ratio, twice xmo6 for mobility
xmo6 bu nu vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* half of xmo5, logic ratio
xmo7 ui bu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* logic ratio: a slow rise here stretched the up pulse against the dn pulse by 10 ps
xmo8 ui bu vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* half of xmo7
xmo9 uq vdd bu vss sg13_lv_nmos w=1u l=0.13u ng=2
* pass gate nmos, logic ratio with xmo10
xmo10 uq vss bu vdd sg13_lv_pmos w=2u l=0.13u ng=2
* pass gate pmos, twice xmo9 for mobility
xmo11 ui uq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* weak cross-coupled pair pulls ui and uq into one crossing
xmo12 ui uq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmo11
xmo13 uq ui vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xmo11
xmo14 uq ui vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmo11
xmo15 upt ui vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* weak pull-up, strong pull-down: the pmos gates cross low, where both switches conduct at ss and 0 c
xmo16 upt ui vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xmo15
xmo17 upc uq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xmo15
xmo18 upc uq vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xmo15

* dn driver, the same stages as the up driver
xma1 na1 dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmo1, so dn and up load the pfd alike
xma2 nd2 vss na1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
* held on, stands in for the reset input of the up nor
xma3 nd2 dn vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmo3
xma4 nd2 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmo4, held off in place of the reset input
xma5 ad nd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmo5
xma6 ad nd2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmo6
xma7 di ad vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmo7
xma8 di ad vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmo8
xma9 dq vdd ad vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmo9
xma10 dq vss ad vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmo10
xma11 di dq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xmo11
xma12 di dq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmo12
xma13 dq di vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xmo13
xma14 dq di vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmo14
xma15 dnt di vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* strong pull-up, weak pull-down: the nmos gates cross high, where both switches conduct; same gate area as the up stage
xma16 dnt di vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xma15
xma17 dnc dq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xma15
xma18 dnc dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xma15

* idle node buffer, unity gain
xbuf vctrl idle idle ibias vbp vdd vss cp_buffer

cw_idle idle vss 5f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_vbp vbp vss 3f
.ends
