model noise: drain current noise of the starving devices at the locked bias of each line
.include $header
.include $netlist
.options sparse

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* each replica bias at its locked control; the sources make no noise, so what is left is the devices'
vctrl_s vctrl_s 0 dc $vctrl_s ac 1
vctrl_f vctrl_f 0 dc $vctrl_f ac 1
xbias_s vctrl_s vbn_s vbp_s ibias_s vdd 0 replica_bias
xbias_f vctrl_f vbn_f vbp_f ibias_f vdd 0 replica_bias
xdiode_s ibias_s ibias_s 0 0 sg13_lv_nmos w=16u l=2u ng=8
xdiode_f ibias_f ibias_f 0 0 sg13_lv_nmos w=16u l=2u ng=8

* noiseless copies of the bias voltages, so each starving device shows its own noise alone
egn_s gn_s 0 vbn_s 0 1
egp_s gp_s 0 vbp_s 0 1
egn_f gn_f 0 vbn_f 0 1
egp_f gp_f 0 vbp_f 0 1

* one starving device of each kind and line, drain held at mid-supply through a current probe
xsn_s dn_s gn_s 0 0 sg13_lv_nmos w=6u l=0.26u ng=6
xsp_s dp_s gp_s vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6
xsn_f dn_f gn_f 0 0 sg13_lv_nmos w=6u l=0.26u ng=6
xsp_f dp_f gp_f vdd vdd sg13_lv_pmos w=12u l=0.26u ng=6
vpn_s mid dn_s 0
vpp_s dp_s mid 0
vpn_f mid dn_f 0
vpp_f dp_f mid 0

* 1 ohm transresistances turn each drain current into a voltage that .noise can take as its output
hn_s on_s 0 vpn_s 1
hp_s op_s 0 vpp_s 1
hn_f on_f 0 vpn_f 1
hp_f op_f 0 vpp_f 1

.op
.control
op
print i(vpn_s) i(vpp_s) i(vpn_f) i(vpp_f)

* slope of each starving current against its control, 5 mV either side
dc vctrl_s $low_s $high_s 5m
let slope_n_s = (i(vpn_s)[2] - i(vpn_s)[0]) / 10m
let slope_p_s = (i(vpp_s)[2] - i(vpp_s)[0]) / 10m
print slope_n_s slope_p_s
dc vctrl_f $low_f $high_f 5m
let slope_n_f = (i(vpn_f)[2] - i(vpn_f)[0]) / 10m
let slope_p_f = (i(vpp_f)[2] - i(vpp_f)[0]) / 10m
print slope_n_f slope_p_f

* drain current noise where the channel noise is white
setplot op1
noise v(on_s) vctrl_s dec 1 $frequency $frequency
print onoise_spectrum
setplot op1
noise v(op_s) vctrl_s dec 1 $frequency $frequency
print onoise_spectrum
setplot op1
noise v(on_f) vctrl_f dec 1 $frequency $frequency
print onoise_spectrum
setplot op1
noise v(op_f) vctrl_f dec 1 $frequency $frequency
print onoise_spectrum
.endc
.end
