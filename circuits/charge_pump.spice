.subckt charge_pump up dn vctrl ibias rst_n vdd vss

* current reference
xrf vdd ibias vss rppd w=0.5u l=230u
* floor 7 uA at tt, 5 uA at ss 1.08 v, 9 uA at ff
xmd nd ibias vss vss sg13_lv_nmos w=8u l=1u ng=4
* diode of every mirror below, l=1u for matching, about 0.4 v gate at 27 uA
xmdc ibias vbnc nd vss sg13_lv_nmos w=16u l=0.5u ng=8
* cascoded like the sink, so the diode and its copies see the same drain voltage

* cascode bias
xmb1 vbpc ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
* quarter current
xmb2 vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=1u ng=2
* weak diode sets vbpc one overdrive below the source gate
xmb3 vbnc vbpc vdd vdd sg13_lv_pmos w=3u l=1u ng=2
* copies the quarter current without a loop through vbp, so no start-up state
xmb4 vbnc vbnc vss vss sg13_lv_nmos w=1u l=2u ng=1
* weak diode sets vbnc one overdrive above the sink gate

* pmos reference, low-voltage cascode
xmr ncr ibias vss vss sg13_lv_nmos w=8u l=1u ng=4
* same size and drain voltage as the sink
xmrc vbp vbnc ncr vss sg13_lv_nmos w=16u l=0.5u ng=8
* same as the sink cascode
xmpr pcr vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=4
* same as the source
xmprc vbp vbpc pcr vdd sg13_lv_pmos w=48u l=0.5u ng=8
* same as the source cascode

* source
xmps ps vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=4
* 1:1 with the reference, 0.14 v drain headroom at 44 uA and ss 1.08 v
xmpsc sp vbpc ps vdd sg13_lv_pmos w=48u l=0.5u ng=8
* wide cascode keeps the up current within 3 % up to 0.8 v at ss 1.08 v

* sink
xmns ns ibias vss vss sg13_lv_nmos w=8u l=1u ng=4
* 1:1 with the diode
xmnsc sn vbnc ns vss sg13_lv_nmos w=16u l=0.5u ng=8
* wide cascode keeps the down current within 2 % down to 0.3 v

* reset bleeder
xmk nk ibias vss vss sg13_lv_nmos w=6u l=1u ng=3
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
* every switch pair is driven by an inverter and a pass gate from one node, so its two gates
* cross together; the vctrl switch always hangs on the pass gate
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
xmo15 au bu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmo5
xmo16 au bu vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmo6
xmo7 upt au vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* 1:1 inverter: a slower rise here trims the up width to the dn width
xmo8 upt au vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
* 1:1 with xmo7
xmo9 upc vdd au vss sg13_lv_nmos w=1u l=0.13u ng=2
* pass gate nmos, logic ratio with xmo10
xmo10 upc vss au vdd sg13_lv_pmos w=2u l=0.13u ng=2
* pass gate pmos, twice xmo9 for mobility
xmo11 upt upc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* weak cross-coupled pair pulls the two gates into one crossing
xmo12 upt upc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmo11
xmo13 upc upt vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xmo11
xmo14 upc upt vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmo11

* dn driver, the same stages less one inverter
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
xma7 dnc ad vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* as xmo7
xma8 dnc ad vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
* as xmo8
xma9 dnt vdd ad vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xmo9
xma10 dnt vss ad vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xmo10
xma11 dnt dnc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xmo11
xma12 dnt dnc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmo12
xma13 dnc dnt vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xmo13
xma14 dnc dnt vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xmo14

* idle node buffer, unity gain
xbuf vctrl idle idle ibias vbp vdd vss cp_buffer

cw_idle idle vss 5f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_vbp vbp vss 3f
.ends
