channel: the whole badtick channel converting six hits after lock from reset
.include levels.sp
.include logic_cosim.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* 1 ghz reference through 100 ohm with 40 ps edges, rising edges at 0.3 ns + n
vref ref_src 0 pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
rref ref_src ref_clk 100

* channel reset, released at 5 ns
vrst rst_src 0 pwl(0 0 5n 0 5.04n {vdd})
rrst rst_src rst_n 200

* hits lead a reference source edge by the decision boundary plus 30 to 970 ps, so that the six
* intervals span the window at every corner; the boundary against the source edge is the synchroniser
* bench's boundary less the clock buffer's delay to the sampler (204 ps at 1.2 v, 311 and 320 ps at
* 1.08 v hot and cold, 150 ps at 1.32 v, taken with the first delay cell sizes; the resized cell moved the
* bench's boundary 21 to 32 ps further ahead of the edge); hits come from cycle 95, which was after the
* slowest lock with the first cell (cycle 70 at ff_cold) but comes before the 95.6 cycles of the dll benches
* at ff_cold with the resized cell
* the hits come 26 ns apart: the dead time was 19 ns at ss_cold with a two-flop stand-in for the logic, and
* the logic's ack register adds a clk cycle on each side of the handshake (21.1 ns at tt with the logic);
* the first word falls in the logic's ready hold, which ends 128 ns after the reset release, and is dropped
.param boundary = {vdd < 1.14 ? 316p : vdd < 1.26 ? 204p : 150p}
.param first = 95.3n
.param spacing = 26n
.param width = 2n
.param lead = {boundary + 20p}
.param hit0 = {first + 0*spacing - lead - 30p}
.param hit1 = {first + 1*spacing - lead - 218p}
.param hit2 = {first + 2*spacing - lead - 406p}
.param hit3 = {first + 3*spacing - lead - 594p}
.param hit4 = {first + 4*spacing - lead - 782p}
.param hit5 = {first + 5*spacing - lead - 970p}
vhit hit_src 0 pwl(0 0
+ {hit0} 0 {hit0 + 40p} {vdd} {hit0 + width} {vdd} {hit0 + width + 40p} 0
+ {hit1} 0 {hit1 + 40p} {vdd} {hit1 + width} {vdd} {hit1 + width + 40p} 0
+ {hit2} 0 {hit2 + 40p} {vdd} {hit2 + width} {vdd} {hit2 + width + 40p} 0
+ {hit3} 0 {hit3 + 40p} {vdd} {hit3 + width} {vdd} {hit3 + width + 40p} 0
+ {hit4} 0 {hit4 + 40p} {vdd} {hit4 + width} {vdd} {hit4 + width + 40p} 0
+ {hit5} 0 {hit5 + 40p} {vdd} {hit5 + width} {vdd} {hit5 + width + 40p} 0)
rhit hit_src hit 200

* the logic's clock; the logic itself comes through d_cosim, and every pin that it reads carries a kit
* inverter as its input load
vclk clk_src 0 pulse(0 {vdd} 0.1n 50p 50p 950p 2n)
rclk clk_src clk_logic 100
xgray stop_read stop_out vddl 0 sg13g2_inv_1
xread0 read0 therm0 vddl 0 sg13g2_inv_1
xread1 read1 therm1 vddl 0 sg13g2_inv_1
xread2 read2 therm2 vddl 0 sg13g2_inv_1
xread3 read3 therm3 vddl 0 sg13g2_inv_1
xread4 read4 therm4 vddl 0 sg13g2_inv_1
xread5 read5 therm5 vddl 0 sg13g2_inv_1
xread6 read6 therm6 vddl 0 sg13g2_inv_1
xread7 read7 therm7 vddl 0 sg13g2_inv_1
xread8 read8 therm8 vddl 0 sg13g2_inv_1
xread9 read9 therm9 vddl 0 sg13g2_inv_1
xread10 read10 therm10 vddl 0 sg13g2_inv_1
xread11 read11 therm11 vddl 0 sg13g2_inv_1
xread12 read12 therm12 vddl 0 sg13g2_inv_1
xread13 read13 therm13 vddl 0 sg13g2_inv_1
xread14 read14 therm14 vddl 0 sg13g2_inv_1
xread15 read15 therm15 vddl 0 sg13g2_inv_1
xread16 read16 therm16 vddl 0 sg13g2_inv_1
xread17 read17 therm17 vddl 0 sg13g2_inv_1
xread18 read18 therm18 vddl 0 sg13g2_inv_1
xread19 read19 therm19 vddl 0 sg13g2_inv_1
xread20 read20 therm20 vddl 0 sg13g2_inv_1
xread21 read21 therm21 vddl 0 sg13g2_inv_1
xread22 read22 therm22 vddl 0 sg13g2_inv_1
xread23 read23 therm23 vddl 0 sg13g2_inv_1
xread24 read24 therm24 vddl 0 sg13g2_inv_1
xread25 read25 therm25 vddl 0 sg13g2_inv_1
xread26 read26 therm26 vddl 0 sg13g2_inv_1
xread27 read27 therm27 vddl 0 sg13g2_inv_1
xread28 read28 therm28 vddl 0 sg13g2_inv_1
xread29 read29 therm29 vddl 0 sg13g2_inv_1
xread30 read30 therm30 vddl 0 sg13g2_inv_1
xread31 read31 therm31 vddl 0 sg13g2_inv_1
xread32 read32 therm32 vddl 0 sg13g2_inv_1
xread33 read33 therm33 vddl 0 sg13g2_inv_1
xread34 read34 therm34 vddl 0 sg13g2_inv_1
xread35 read35 therm35 vddl 0 sg13g2_inv_1
xread36 read36 therm36 vddl 0 sg13g2_inv_1
xread37 read37 therm37 vddl 0 sg13g2_inv_1
xread38 read38 therm38 vddl 0 sg13g2_inv_1
xread39 read39 therm39 vddl 0 sg13g2_inv_1
xread40 read40 therm40 vddl 0 sg13g2_inv_1
xread41 read41 therm41 vddl 0 sg13g2_inv_1
xread42 read42 therm42 vddl 0 sg13g2_inv_1
xread43 read43 therm43 vddl 0 sg13g2_inv_1
xread44 read44 therm44 vddl 0 sg13g2_inv_1
xread45 read45 therm45 vddl 0 sg13g2_inv_1
xread46 read46 therm46 vddl 0 sg13g2_inv_1
xread47 read47 therm47 vddl 0 sg13g2_inv_1

xch vdd 0 ref_clk hit rst_n ack therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 stop_out word_valid ready channel

* klu and a 20 ps step limit: about 20 cpu seconds a simulated ns with 4300 transistors, since some
* replica cell always switches; cell delays agree within 0.5 ps with a 10 ps limit
.options method=gear reltol=1e-3 klu
.tran 20p 236n
.save v(vdd) v(hit) v(rst_n) v(ref_clk) v(clk_logic) v(logic_ready) v(ts_valid) v(overflow) v(timestamp0) v(timestamp1) v(timestamp2) v(timestamp3) v(timestamp4) v(timestamp5) v(timestamp6) v(timestamp7) v(timestamp8) v(timestamp9) v(timestamp10) v(timestamp11) v(timestamp12) v(timestamp13) v(timestamp14) v(timestamp15) v(timestamp16) v(timestamp17) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(coarse0) v(coarse1) v(coarse2) v(coarse3) v(coarse4) v(coarse5) v(coarse6) v(coarse7) v(coarse8) v(coarse9) v(coarse10) v(coarse11) v(stop_out) v(xch.xsync.sq) v(xch.xsync.gck) v(xch.done) v(xch.vbn_s) v(xch.vbp_s) v(xch.vbn_f) v(xch.vbp_f) v(xch.start_p) v(xch.stop_p) v(word_valid) v(ready) v(ack) v(xch.vctrl_s) v(xch.vctrl_f) i(vdd) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30) v(therm31) v(therm32) v(therm33) v(therm34) v(therm35) v(therm36) v(therm37) v(therm38) v(therm39) v(therm40) v(therm41) v(therm42) v(therm43) v(therm44) v(therm45) v(therm46) v(therm47)
.control
* ngspice lowers the truncation tolerance of the whole circuit to 1 when it holds xspice devices, which
* slows the transistors for the logic's sake; keep the default of 7
set xtrtol=7
run
write channel.raw
.endc
.end
