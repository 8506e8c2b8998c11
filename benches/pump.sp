pfd and charge pump
.include ../circuits/charge_pump.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* aligned ref and dly through tap buffers, reset released at 2 ns
vref refs 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vdly dlys 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vrst rsts 0 pwl(0 0 2.0n 0 2.03n {vdd})
rref refs refr 200
rdly dlys dlyr 200
rrst rsts rstr 200
xtref refr ref vdd 0 tap_buffer
xtdly dlyr dly vdd 0 tap_buffer
xtrst rstr rst_n vdd 0 tap_buffer

* 20 uA and 50 uA bias mirrors, one output a pump
iref bref 0 20u
xmref bref bref vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmb1 ib1 bref vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmb2 ib2 bref vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmb3 ib3 bref vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmb4 ib4 bref vdd vdd sg13_lv_pmos w=4u l=2u ng=2
ihigh bhigh 0 50u
xmhref bhigh bhigh vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmh1 ih1 bhigh vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmh2 ih2 bhigh vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xmh3 ih3 bhigh vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* pfd into pump, vctrl held at 0.55 V
xpfd ref dly rst_n up dn vdd 0 pfd
xloop up dn vl ib1 rst_n vdd 0 charge_pump
vloop vlq 0 0.55
rloop vlq vl 100

* the same at 50 uA, with its own tap buffers on the same sources
xtref2 refr ref2 vdd 0 tap_buffer
xtdly2 dlyr dly2 vdd 0 tap_buffer
xpfd2 ref2 dly2 rst_n up2 dn2 vdd 0 pfd
xloop2 up2 dn2 vl2 ih1 rst_n vdd 0 charge_pump
vloop2 vlq2 0 0.55
rloop2 vlq2 vl2 100

* static pumps for the up and down currents
xlo1 lo hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xlo2 lo hi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xhi1 hd 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xhi2 hd 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xsup hd lo vu ib2 hd vdd 0 charge_pump
xsdn lo hd vd ib3 hd vdd 0 charge_pump
vsweep vs 0 0.55
vup vs vuq 0
rup vuq vu 100
vdn vdq vs 0
rdn vdq vd 100
xsup2 hd lo vu2 ih2 hd vdd 0 charge_pump
xsdn2 lo hd vd2 ih3 hd vdd 0 charge_pump
vup2 vs vuq2 0
rup2 vuq2 vu2 100
vdn2 vdq2 vs 0
rdn2 vdq2 vd2 100

* reset ceiling on the loop filter, starting from its operating point
xceil lo lo vc ib4 lo vdd 0 charge_pump
xcap vc 0 cap_cmim w=22u l=22u

.save v(ref) v(dly) v(up) v(dn) v(rst_n) v(vc) i(vloop) i(vloop2) i(vup) i(vdn) i(vup2) i(vdn2)
.control
dc vsweep 0.1 1.2 0.01
wrdata pump_dc.txt i(vup) i(vdn) i(vup2) i(vdn2)
tran 5p 36n
wrdata pump_tran.txt v(ref) v(dly) v(rst_n) v(up) v(dn) v(vc) i(vloop) i(vloop2)
.endc
.end
