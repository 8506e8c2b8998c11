sequencer: reset pulse, word_valid handshake, re-arm after ack and hit
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* channel reset, a conversion at 10 ns, ack 4 ns after it, hit held high until 18 ns
vrst rst_s 0 pwl(0 0 3n 0 3.03n {vdd})
vdone done_s 0 pwl(0 0 10n 0 10.04n {vdd} 10.6n {vdd} 10.64n 0)
vack ack_s 0 pwl(0 0 14n 0 14.04n {vdd} 16n {vdd} 16.04n 0)
vhit hit_s 0 pwl(0 0 9n 0 9.04n {vdd} 18n {vdd} 18.04n 0)
rrst rst_s rst_n 200
rdone done_s done 200
rack ack_s ack 200
rhit hit_s hit 200

xseq done hit ack rst_n reset arm word_valid ready vdd 0 sequencer

* 110 line and synchroniser reset gates, and the logic inputs
xreset_load 0 reset 0 0 sg13_lv_nmos w=66u l=0.13u ng=22
xarm_load arm_in arm vdd 0 sg13g2_inv_1
xwv_load wv_in word_valid vdd 0 sg13g2_inv_1
xready_load ready_in ready vdd 0 sg13g2_inv_1
cw_arm arm_in 0 2f
cw_wv wv_in 0 2f
cw_ready ready_in 0 2f

.save v(vdd) v(rst_n) v(done) v(ack) v(hit) v(reset) v(arm) v(word_valid) v(ready)
.tran 2p 24n 0 20p

.control
run
let half = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran reset_release trig v(rst_n) val=$&half rise=1 targ v(reset) val=$&half fall=1
meas tran first_arm trig v(rst_n) val=$&half rise=1 targ v(arm) val=$&half rise=1
meas tran reset_start trig v(done) val=$&half rise=1 targ v(reset) val=$&half rise=1
meas tran reset_width trig v(reset) val=$&half rise=1 targ v(reset) val=$&half fall=2
meas tran reset_rise trig v(reset) val=$&lo rise=1 targ v(reset) val=$&hi rise=1
meas tran valid_after trig v(reset) val=$&half fall=2 targ v(word_valid) val=$&half rise=1
meas tran valid_drop trig v(ack) val=$&half rise=1 targ v(word_valid) val=$&half fall=1
meas tran arm_drop trig v(done) val=$&half rise=1 targ v(arm) val=$&half fall=1
meas tran rearm trig v(hit) val=$&half fall=1 targ v(arm) val=$&half rise=2
meas tran ready_rearm trig v(hit) val=$&half fall=1 targ v(ready) val=$&half rise=2
let reset_release_ps = reset_release*1e12
let first_arm_ns = first_arm*1e9
let reset_start_ps = reset_start*1e12
let reset_width_ns = reset_width*1e9
let reset_rise_ps = reset_rise*1e12
let valid_after_reset_ps = valid_after*1e12
let valid_drop_ps = valid_drop*1e12
let arm_drop_ps = arm_drop*1e12
let rearm_after_hit_ns = rearm*1e9
let ready_after_hit_ns = ready_rearm*1e9
echo "reset_release_ps = $&reset_release_ps"
echo "first_arm_ns = $&first_arm_ns"
echo "reset_start_ps = $&reset_start_ps"
echo "reset_width_ns = $&reset_width_ns"
echo "reset_rise_ps = $&reset_rise_ps"
echo "valid_after_reset_ps = $&valid_after_reset_ps"
echo "valid_drop_ps = $&valid_drop_ps"
echo "arm_drop_ps = $&arm_drop_ps"
echo "rearm_after_hit_ns = $&rearm_after_hit_ns"
echo "ready_after_hit_ns = $&ready_after_hit_ns"
.endc
.end
