charge pump buffer loop gain
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* bias as the pump makes it at 25 uA
in1 vdd ibias 25u
xdn ibias ibias 0 0 sg13_lv_nmos w=16u l=2u ng=8
ip1 vbp 0 25u
xdp vbp vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=8

* one buffer at each control voltage, loop broken at the inverting input
vin1 in1 0 0.35
vin2 in2 0 0.55
vin3 in3 0 0.75
xb1 in1 n1 o1 ibias vbp vdd 0 cp_buffer
xb2 in2 n2 o2 ibias vbp vdd 0 cp_buffer
xb3 in3 n3 o3 ibias vbp vdd 0 cp_buffer
lb1 o1 n1 1k
lb2 o2 n2 1k
lb3 o3 n3 1k
cb1 n1 ac1 1
cb2 n2 ac2 1
cb3 n3 ac3 1
vac1 ac1 0 0 ac 1
vac2 ac2 0 0 ac 1
vac3 ac3 0 0 ac 1

* idle node load: both idle switches on, into their cascode drains, and the two gate loads on idle
xpl1 o1 0 sp1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xpv1 in1 vdd sp1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xpc1 sp1 vdd vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xnl1 o1 vdd sn1 0 sg13_lv_nmos w=1u l=0.13u ng=2
xnv1 in1 0 sn1 0 sg13_lv_nmos w=1u l=0.13u ng=2
xgn1 o1 vdd o1 0 sg13_lv_nmos w=1u l=0.13u ng=2
xgp1 o1 0 o1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnc1 sn1 0 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
cw1 o1 0 5f
xpl2 o2 0 sp2 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xpv2 in2 vdd sp2 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xpc2 sp2 vdd vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xnl2 o2 vdd sn2 0 sg13_lv_nmos w=1u l=0.13u ng=2
xnv2 in2 0 sn2 0 sg13_lv_nmos w=1u l=0.13u ng=2
xgn2 o2 vdd o2 0 sg13_lv_nmos w=1u l=0.13u ng=2
xgp2 o2 0 o2 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnc2 sn2 0 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
cw2 o2 0 5f
xpl3 o3 0 sp3 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xpv3 in3 vdd sp3 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xpc3 sp3 vdd vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xnl3 o3 vdd sn3 0 sg13_lv_nmos w=1u l=0.13u ng=2
xnv3 in3 0 sn3 0 sg13_lv_nmos w=1u l=0.13u ng=2
xgn3 o3 vdd o3 0 sg13_lv_nmos w=1u l=0.13u ng=2
xgp3 o3 0 o3 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnc3 sn3 0 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
cw3 o3 0 5f

* the operating point is written from a two-point sweep of this spare source, since the waveform reader wants a table
vspare spare 0 0
rspare spare 0 1k

.control
dc vspare 0 1m 1m
wrdata buffer_op.txt v(in1) v(o1) v(in2) v(o2) v(in3) v(o3)
ac dec 40 1k 100g
let re1 = real(-v(o1)/v(n1))
let im1 = imag(-v(o1)/v(n1))
let re2 = real(-v(o2)/v(n2))
let im2 = imag(-v(o2)/v(n2))
let re3 = real(-v(o3)/v(n3))
let im3 = imag(-v(o3)/v(n3))
wrdata buffer_ac.txt re1 im1 re2 im2 re3 im3
.endc
.end
