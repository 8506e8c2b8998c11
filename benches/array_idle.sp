array at rest: supply current with both lines held in reset and the replica inputs still
.options method=gear reltol=1e-4
.param bias_n=0.6 bias_p=0.6

* The supply ramps up from zero because the operating point of the whole extracted array was still
* in gmin stepping after minutes. The bias nets then settle through the starving gates with a time
* constant near 5 ns at ff_cold, so the current is taken after 24 ns.
vsup vdd 0 pwl(0 0 500p {vdd})

* biases through about the output resistance of a replica bias branch
vbias_n bias_n 0 {bias_n}
vbias_p bias_p 0 pwl(0 0 500p {vdd - bias_p})
rbn_s bias_n vbn_s 1k
rbp_s bias_p vbp_s 1k
rbn_f bias_n vbn_f 1k
rbp_f bias_p vbp_f 1k

* reset held, every input at rest through a driver's resistance
rrst vdd rst 1k
rstart_p start_p 0 1k
rstart_n vdd start_n 1k
rstop_p stop_p 0 1k
rstop_n vdd stop_n 1k
rrep_s_p rep_s_in_p 0 1k
rrep_s_n vdd rep_s_in_n 1k
rrep_f_p rep_f_in_p 0 1k
rrep_f_n vdd rep_f_in_n 1k

* pfd inputs and the sequencer's done input
cref_s rep_s_ref 0 5f
cdly_s rep_s_dly 0 5f
cref_f rep_f_ref 0 5f
cdly_f rep_f_dly 0 5f
cdone done 0 5f

xarray start_p start_n stop_p stop_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32
+ therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44
+ therm45 therm46 therm47 done rst rep_s_in_p rep_s_in_n rep_s_ref rep_s_dly rep_f_in_p rep_f_in_n
+ rep_f_ref rep_f_dly vbn_s vbp_s vbn_f vbp_f vdd 0 array

* every arbiter latch starts cleared
.ic v(therm0)=0 v(therm1)=0 v(therm2)=0 v(therm3)=0 v(therm4)=0 v(therm5)=0 v(therm6)=0 v(therm7)=0
+ v(therm8)=0 v(therm9)=0 v(therm10)=0 v(therm11)=0 v(therm12)=0 v(therm13)=0 v(therm14)=0
+ v(therm15)=0 v(therm16)=0 v(therm17)=0 v(therm18)=0 v(therm19)=0 v(therm20)=0 v(therm21)=0
+ v(therm22)=0 v(therm23)=0 v(therm24)=0 v(therm25)=0 v(therm26)=0 v(therm27)=0 v(therm28)=0
+ v(therm29)=0 v(therm30)=0 v(therm31)=0 v(therm32)=0 v(therm33)=0 v(therm34)=0 v(therm35)=0
+ v(therm36)=0 v(therm37)=0 v(therm38)=0 v(therm39)=0 v(therm40)=0 v(therm41)=0 v(therm42)=0
+ v(therm43)=0 v(therm44)=0 v(therm45)=0 v(therm46)=0 v(therm47)=0

.save i(vsup)
.tran 10p 26n uic

.control
run
meas tran idle avg i(vsup) from=24n to=26n
let idle_ua = -idle*1e6
print idle_ua
.endc
.end
