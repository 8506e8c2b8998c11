Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix that was made.

Delay cell and replica bias
---------------------------

Cell too slow at ss to reach the fast line's floor
   With 2 um starvers at l = 0.5 um the cell bottomed out at 115 ps at ss, 1.08 V and 0 C, above the
   fast line's 100 ps. The starvers were widened to 4 um and 8 um at l = 0.26 um and the switches to
   0.8 um and 1.5 um, which brought the floor to about 88 ps (delay table).

Delay table run aborted at low vctrl
   Below about 0.35 V the chain never switched within the run, so its measures failed and the run was
   voided. The table script now records an empty row for such a point instead of stopping.

DLL
---

Loop oscillated at typical
   With the pump copying one whole cell current, the loop gain at typical was above 1 a cycle and vctrl
   swung between 0.41 and 0.63 V with a period of about 50 ns. The pump copy in the replica bias was
   cut to a third of one starving PMOS, which gives about 0.2 a cycle at typical.

Static phase error of 67 ps
   The first pump put a net down charge on vctrl every cycle with ref and dly aligned, mostly from
   switch charge injection, so the slow DLL settled 67 ps late. (Entry below under the charge pump.)

Time step of the benches
   A transient with a 1 ps print step caps ngspice's internal step at 1 ps and ran seven times slower than
   one with 10 ps, for delays that agreed within 0.25 ps. Every bench uses a print step of 5 or 10 ps.

Arbiter
-------

PWL stimulus filled with a ramp
   ngspice's vector(n) returns 0 to n-1, not zeros, so every PWL entry not written explicitly was wrong.
   The bench uses 0*vector(n).

Skewed data rails in the bench
   With unmatched starved pull-up and pull-down, d_n fell well after d_p rose, and the latch decided on the
   d_n edge with its boundary above 45 ps. The bench's PMOS starvers are biased from a diode that carries
   the NMOS starver current.

Decision depended on the previous one
   The SR latch loaded the StrongARM outputs differently in each state, and the nodes above the input pair
   were not precharged. Inverters now sit between the StrongARM and the SR latch, and those nodes are
   precharged.

Latch stuck near mid-rail after late data
   When data turned after the clock, the losing side floated and one output sat near 0.5 V for over 300 ps.
   An always-on NMOS between the two lower nodes removes the floating state.

Aperture offset with equal buffers
   The latch's integration time put the boundary at -25 to -40 ps. The data buffers now drive about 1.5
   times the clock load, which trims it to -1.1 ps at typical, but not over corners (-12.5 ps at ss).

Bench clock too short at ss
   With 500 ps of clock-high time, slow decisions near the boundary were wiped by precharge. The bench
   clock is now high for 1.3 ns.

Settling read as kickback
   A rail that had just switched was still settling in the window and read as 81 mV of kickback. Kickback
   is now taken only in cycles where the data edge comes at least 150 ps after the clock.

Charge pump and phase detector
------------------------------

Both pump currents 12 % low
   The plain NMOS diode sat at a drain voltage of 0.4 V while its cascoded copies sat at 0.15 V. The diode
   is now cascoded with the same bias and device as the sink.

Floor current twice its target
   The rppd was sized with a wrong sheet resistance. At about 255 ohm a square its length became 230 um.

Reset pulse of 205 ps at typical
   The PFD's reset loop had five loaded stages. An OAI21 taken straight from both storage nodes, stronger
   series PMOS and discharge devices and a separate output inverter leave three stages.

Buffer phase margin of 28 degrees at 0.35 V
   The output pole sat too close to the slow mirror poles. A 0.38 pF cap_cmim on the buffer's output gives
   64 degrees or more at every corner.

Start mask lost at ss
   Released 280 ps before a dly edge, the dn flip-flop's precharge node reached only mid-rail and the edge
   was lost. The precharge stack was widened from 1 um to 3 um.

dn enabled at reset release
   A release shortly after a ref edge let dn take the previous dly edge, which paired dly n-1 with ref n+1.
   dn is now enabled from the mask stage that takes the first ref edge after release, and releases swept
   over a whole period give no wrong pairing at any corner.

Pump switches steering at their own thresholds
   The switch gates cross near mid-rail, where both switches of a pair are off, so each pair steers at its
   own threshold (about 0.45 V for the PMOS pair and 0.7 V for the NMOS pair) on 60 to 100 ps edges. The
   effective up and down pulses differed (105 against 78 ps at 60 uA), which left a net charge every cycle
   and a static offset that moved with corner. Both vctrl switches are now driven through matched paths,
   which cut the offset from -98 ps to +8 ps at typical, but not yet at ss.

Unequal up and down driver stages
   A pass gate drove the up switch and an inverter the down switch, which gave -2 fC a cycle. Both vctrl
   switches are now driven from matched pass gates.

Synchroniser, sequencer and clock buffer
----------------------------------------

Sampler kickback moved START
   The START delay varied by 30 ps with the hit phase, because the sampler's input gates kicked charge into
   the starved outputs of the first cell. An inverter tap buffer on each sampler input cut the spread to 4 ps.

Gate clock ahead of the enable
   Every STOP went to the next edge, because the gate clock (ref plus one cell) arrived before the sampler and
   its cell had finished. A second free-running cell and a long-channel trim delay the gate clock, with a
   matching START delay.

Late STOP near the decision boundary
   Within about 30 ps of the boundary the sampler resolved 60 to 100 ps late, and its slow edge at the enable
   latch met the gate clock and delayed STOP by 20 to 50 ps. A two-inverter edge sharpener after the STOP cell
   and about 60 ps more trim fixed it.

word_valid ahead of the end of reset
   word_valid rose 66 ps before reset fell, because of the reset driver's delay. word_valid now takes a later
   copy of the timing signal.

START delay and gate clock did not track
   Both were long-channel inverter chains of different lengths, so the interval window moved to 77 to
   1077 ps at ss and 0 C. Both are now built from fast-biased delay cells, which keeps the window inside
   40 to 1060 ps at every corner within the 10 ps resolution of the bench.

Tap buffer delay in the boundary but not in START
   The sampler's tap buffers (96 ps at typical on slow cell edges) delayed the decision but not START, so
   the interval offset spread by 100 ps over the corners. The second START cell is now driven from the
   same tap buffers.

Sequencer pulse set by static gates
   An rppd and cap_cmim timer replaced the long-channel inverter chain, but the static gates around it
   still set most of the pulse, which is 0.55 to 1.11 ns over the corners.

Clock buffer skew
   The pass-gate path of each complementary pair was 9 ps late on one edge. A wider pass-gate NMOS and a
   resized second inverter in the other path bring the skew under 4.2 ps at every corner.

Bench post script assumed STOP within a period
   At ss the STOP delay is 1.11 to 1.15 ns after the chosen edge. The post script finds the chosen edge from
   the shortest STOP delay.

stop_out past 1.1 ns at ss
   In the sign-off run stop_out came 1134 to 1146 ps after the reference edge at ss_cold and 1126 to 1351 ps
   at ss_hot (synchroniser bench, schematic). After the gate clock the STOP latch's two NOR stages and the
   three-inverter stop_out driver took 280 ps at ss_cold. The 1351 ps came from a hit near the boundary
   that the sampler resolved 240 ps late: through the starved cell of the enable data path its edge reached
   the enable latch 58 ps before the gate clock, the latch closed on a partial level and STOP came 225 ps
   late. Three steps followed, each run at ss_cold and ss_hot. Two static inverters in place of the starved
   cell bring the enable 110 ps earlier, which removed the late STOP (1134 to 1140 and 1126 to 1133 ps) and
   moved the ss_cold boundary from 424 to 414 ps. stop_out taken from pl_qb through one inverter, with the
   same gate copied on the START latch, gave 1047 to 1053 and 1041 to 1048 ps. The set NMOS of both latches,
   widened from 0.5 to 2 um, gave 1011 to 1018 and 1001 to 1008 ps, and 829 to 832 ps at tt and 726 to
   733 ps at ff_cold. The interval window widened by the hits that the sampler now keeps near the boundary,
   to 46 to 1030 ps at ss_hot and 63 to 1059 ps at ff_cold.

Channel stop_out counted from the sampler's edge
   The channel deck timed stop_out from the last reference edge before the sampler's output set. At ss_cold
   one hit resolved 525 ps after its edge and took STOP on the next edge, so the measure read 2.14 ns for a
   stop_out 1.14 ns after the edge that became STOP. The measure now takes the last gate clock edge before
   STOP and its reference edge, and fails unless that edge is the sampler's own or the next one.

Synchroniser bench search held above the lock point at ff 1.08 V 85 C
   With the fast-bias search held at 0.42 V or above, the calibration cells ran at 90.9 ps at ff 1.08 V 85 C,
   where the fast loop locks at 0.40 V. The search stayed on its floor, divided by zero and gave no figure.
   The floor is now 0.38 V and a search that stalls fails with its own message. The bench then gives every
   row at that crossing (vctrl 0.404 V) and the same figures as before at ff_cold.

Delay cell bench
----------------

Bias shift read as first-edge error
   In a single-chain bench the 1 GHz train shifted the bench's own bias while the first edge saw a quiet
   one, and the shift was counted as first-edge error. A replica chain now runs on the same bias all the
   time while the line chain fires once, as in the array.

A failed measure voided the run
   The measure that picks the slope point failed where the chain drops 1 GHz edges. The deck counts the
   rail's transitions with vector operations before it measures.

Charge pump, second attempt
---------------------------

Pulses never reach the full pump current
   With a 60 to 160 ps reset pulse and 60 to 90 ps switch-gate edges, the tail of a steering pair sits near
   0.27 V at ss and takes about 500 ps to recover, so the current peaks near 15 of 25 uA. The net charge
   then follows small differences between the pairs rather than the pulse width. Not fixed; the switch
   gates need to cross where both switches of a pair conduct.

Identical NMOS steering pairs still differed at ss
   The up pair's drains sat on mirror diodes at different voltages, and DIBL at l = 0.13 um shifted their
   thresholds apart; an idle diode eight times wider halved that. At 2 um the switch channel charge was
   close to the pulse charge, and 0.6 um switches cost headroom at 50 uA and ss. This version (offset
   about +10 ps at ss) is not in the design yet.

Low-swing switch drive too slow at ss
   Switch gates pulled down to a 0.55 V rail kept only about 0.5 V of gate drive at 1.08 V, the pulses
   stretched to about 400 ps and the offset reached -86 ps. Abandoned.

Internal net named like a bias net
   A driver net named nd shorted to the cascode node of the ibias diode and gave 164 uA of up current.
   Internal nets of the pump no longer reuse names from its bias section.

Charge pump, third attempt
--------------------------

The figures below are pump bench offsets (pump_offset_ps, schematic) at tt, ss_hot, ss_cold and ff_cold in
that order, unless a run is named.

Pairs still breaking at ss and 0 C
   Skewed inverters were placed on the four switch gates (weak pull-up on the PMOS pair, weak pull-down on
   the NMOS pair). The PMOS gates still crossed near 0.5 V, where both PMOS switches are off once the
   threshold rises at 0 C, so the up pulse delivered 9 to 15 ps less than its gate crossing width and the
   loss moved with temperature: -0.5, +2.3, +7.0 and +0.5 ps. The PMOS pair now has a 4:1 skew.

Cross-coupled NOR and NAND pairs too slow
   A NOR pair on the PMOS gates and a NAND pair on the NMOS gates make before they break by construction,
   but the latches took longer to flip than a 100 ps pulse lasts. The up gate reached only 0.5 V at tt and
   the offset was -71 to -118 ps. With twice the drive it was +14, +5, -1 and +16 ps. Abandoned.

Both vctrl switches on a pass gate
   Feeding both vctrl switches from the pass-gate branch needs one more inversion in the dn path. Without a
   buffer the NOR could not drive the pass gate and its inverter and the dn gate stopped at 0.39 V. With
   two more inverters the dn pulse came out 17 to 29 ps narrower than the up pulse, and the offset was +12,
   +26, +23 and +13 ps. Abandoned.

Up pulse 7 to 11 ps wider than the dn pulse
   With the 4:1 skew both pairs delivered their gate crossing width, but the up pair's width was 7 to 11 ps
   larger (+4.3, +8.6, +11.7 and +4.5 ps). The 1:1 inverter beside each pass gate rose slowly, so the
   inverter branch carried a pulse 20 ps wider than the pass-gate branch, and the up pair takes its late
   edge from the inverter's rise while the dn pair takes its early edge from the inverter's fall. The dn
   skewed stage also loaded its inputs with 3.4 um of gate against 2.5 um. The inverter now has the logic
   ratio and both skewed stages carry the same gate area: -0.9, -0.3, +1.4 and +0.4 ps.

Offset read before the pump had settled
   The bench integrated from the eighth cycle to 16 ns, while the charge a cycle still drifted by about
   0.05 fC (2 ps) as the idle buffer settled. The bench now runs 36 ns and integrates from the twentieth
   cycle.

Mirror area against bias settling
   Mirrors of 72 um by 3 um on vbp put about 5 pF on one diode, a pole near 17 ns that was still moving
   the offset by 1 ps after 40 ns. The mirrors are now four times the first cut (l = 2 um), which halves
   their current mismatch: -0.9, -1.9, +0.2 and +0.5 ps in the 28 ns version of the bench.

Phase error under mismatch set by the switch drivers
   With the larger mirrors the fast DLL's phase error over the first five samples hardly moved (+7.5,
   +5.5, -2.7, -0.9 and -6.5 ps against +7.5, +5.0, -3.7, -2.4 and -7.6 ps before), so the mirrors do
   not dominate it. The pump bench run at tt with mismatch seeds 1 to 3 (its own tap buffers included)
   gave driver pulse widths that differed by 2 to 10 ps between up and dn. Drivers of twice the width
   gave +1.0, +0.6 and -32 ps under the three seeds, and +1.3 ps at ss_cold and +2.3 ps at ff_cold
   without mismatch. Leaving out the weak cross-coupled pairs gave -2.5 ps at tt and -3.9, +1.1 and
   -26 ps under the seeds. The seed that fails loses far more charge than its pulse widths explain, and
   its cause is not found. Not fixed.

DLL phase error under mismatch
   With the pump of this section both loops hold within 1.6 ps and lock by cycle 67 at every corner, but
   not under mismatch. The slow DLL at typical gave +6.7, -3.0, +5.6, -9.0, +1.0, +4.0, +0.5 and -4.4 ps
   over samples 1 to 8, and the fast DLL +7.5, +5.5, -2.7, -0.9, -6.5, -0.1, -0.5 and +3.5 ps. A sample
   outside 5 ps never locks within the 150 cycles of the run. The slow DLL's samples at ss_hot,
   run once outside the sign-off set, reached -17.5 ps. Not fixed.

Lock row passed on an unlocked loop
   The DLL post script reported the run's length as the lock figure of a loop that never settled. With
   the runs cut to 150 cycles that figure met the 200-cycle row, and the swapped-pump fault showed
   dll_slow_lock met at 150 cycles with the loop at a rail. The script now prints no lock figure then, so
   every lock row fails.

Reset pulse outside 60 to 100 ps
   The reset pulse is 100.8, 156.4, 157.5 and 68.2 ps. It is made of gate delays alone, which spread by 2.3
   times between ss and ff, while 60 to 100 ps allows 1.67 times, so no sizing of this loop can hold the
   window. A delay that holds over corners (a stage starved from the pump's own current, or a cell biased
   by the locked DLL) needs a bias port on the detector. Not fixed.

Charge lost in the steering pairs' tails
   The pump bench's deck was run at tt under mismatch seeds 1 to 8 with a zero-volt meter at the drain of
   each steering switch and on the supply of each driver stage (tools/pump_probe.py, schematic). The
   offsets were -16.1, -3.9, -10.0, +1.2, -7.8, +12.9, +16.1 and -4.5 ps. Split along the drivers, their
   spread over the seeds (standard deviation) was 4.5 ps between the detector's up and dn outputs (its tap
   buffers included), 2.2 ps in the NOR stage, 2.6 ps in the first inverter, 2.3 ps from there to the
   crossing of each pair's gates, and 6.5 ps between that crossing and the charge that the switch
   delivered. The last term is the charge that the pulse widths did not explain. Both switches of a pair
   sit in triode at 4 to 6 kohm, so sp (about 50 fF) and sn (about 25 fF, mostly the cascodes' drains)
   settle in 100 to 300 ps, longer than a pulse. At the end of a dn pulse sn was still 0 to 38 mV from where
   it started, depending on the overlap and on the pair's thresholds, and the switch term followed that swing
   at about -0.5 ps/mV.

Narrower cascodes on both tails
   Cascodes a quarter as wide (12 um on the source, 4 um on the sink, with their copies in the references)
   cut the switch term to 2.3 ps over seeds 0 to 5, but the PMOS reference lost drain voltage, vbp fell and
   the buffer's tails drew 42.6 against 30.1 uA. The source side keeps its 48 um cascode.

Longer weak devices in the skewed stages
   The weak devices of the four skewed stages were made 1 um by 0.26 um in place of 0.5 um by 0.13 um, the
   same drive at four times the area. The offset at tt moved to -2.6 ps and seeds 1 and 3 gave -20.9 and
   -17.3 ps. Abandoned.

Sink tail settled within a pulse
   The sink cascode and its copies are 4 um wide and the NMOS switches 2 um, so sn settles within a pulse.
   The switch term fell to 1.0, 0.5, -1.2 and -0.2 ps over seeds 0 to 3. Wider PMOS switches as well (4 um)
   gave -4.5 ps at tt and -16.3 ps under seed 1, so the source side was left. The tail charge had been
   cancelling an imbalance of the drivers themselves, which now showed as +5.2, +5.5 and +7.6 ps at tt,
   ss_hot and ff_cold. Skewing the strong devices of the two late edges (1.7 um against 2 um) centred tt
   but scales with gate delay: +0.07, -2.55, -1.67 and +4.23 ps. An NMOS of 1 um by 40 um on ibias now
   sinks a fixed fraction of the pump current from vctrl, which shifts every corner by the same time
   (6 to 7 ps): -1.32, -1.17, -0.42 and +1.40 ps. The dll benches (schematic) then gave -2.50, -1.22, -1.19
   and -2.71 ps on the slow loop and -1.56, +0.21, +0.25 and -2.71 ps on the fast loop at tt, ss_hot, ss_cold
   and ff_cold, but at ff_cold the loops locked in 95.6 and 97.6 cycles against 67.6 and 69.6, and overshot
   by 436 and 479 ps against 166 and 190 ps (119 and 124 against 49 and 62 ps at tt). The sink's 40 um2 of
   gate on ibias slows the pump current's tracking of the replica bias. A sink of 0.3 um by 12 um gave 66 ps
   of overshoot at tt, but still 80.6 cycles and 314 ps at ff_cold, so the narrow sink cascode costs damping
   as well. Under the seeds the pump bench's spread hardly fell (+5.2, -5.2, +10.6 and -3.0 ps over seeds 0
   to 3 before the centring), because the detector and the driver stages now dominate it. The pump went
   back to its landed version. Not fixed.

Phase detector reset
--------------------

The figures below are reset pulses (overlap of up and dn at mid-rail) of the slow and fast loop's detector, in
that order, at tt, ss_hot, ss_cold and ff_cold, with aligned tap-buffered inputs and each loop's bias from a
replica bias held at the locked vctrl that the dll benches give at that corner (schematic), unless a run is named.

Reset starved from the loop's own vbp
   The OAI21 that detects both flip-flops set was given a PMOS starver on vbp (22 um, l = 0.26 um) between vdd
   and its series switches, so that res charges with a fixed multiple of the locked cell's current, and the
   outputs became NORs of each storage node and res, so that they fall on res while two inverters on res clear
   the flip-flops. Starved from the output side, res rose too slowly to reach the NOR threshold within a period
   (430 ps to mid-rail at tt). With the starver at the supply side, as in the delay cell, the pulse was 88/78,
   84/73, 80/70 and 87/79 ps, the first four-corner fit of the window, and 74 ps in a pump bench with both
   loops locked from the reference (tt, 4.2 CPU minutes).

Later output lost at the pump ceiling
   At the ceiling the loop's bias current is about twice its locked value, the pulse was 25 to 50 ps, and the
   later output of the 2 um NOR peaked at 0.53 V, so every release of pfd_release failed (10 at tt). NOR
   pull-ups of 4 um brought the releases back but moved the pulse to 140 to 236 ps, since their gates load res
   and raise the NOR threshold. NORs of 2.5 um and 1.5 um with a 26 um starver gave 93/84, 96/87, 93/85 and
   89/81 ps, and no release failure at any corner.

Both loops locked onto the wrong edge pair
   With that detector neither loop locked at any corner. Each ran to the pump ceiling with the delayed edge 557
   ps (tt), 300 to 320 ps (ss) and 696 ps (ff_cold) early (dll benches, schematic). The reset cycle, from the
   later edge until both flip-flops can take an edge again, grew to about 400 ps at ss: res is a heavy node
   that must rise through the starver and fall again, with two inverters each way. After a release at the
   ceiling the delayed edge comes 300 to 450 ps after the reference edge, fell into that reset, and the
   detector settled on pairing each reference edge with the delayed edge after it. A bench with the delayed
   edge 300 and 450 ps after the reference edge at the ceiling bias showed the up output leading in both
   cases at tt and ss. Clearing the flip-flops from res itself, without the inverters, mended it at ff_cold
   only. Not fixed; the detector keeps its gate-delay reset. A starved reset needs a reset cycle that ends
   within about 250 ps of the later edge at ss, and a bias-independent bound on the pulse, because with no
   starved current at ss below about 0.45 V both outputs would stay high.

Ramp behind a slow detector
   A ramp charged through an rppd once both storage nodes had fallen, detected by an inverter that then
   cleared the flip-flops, spread like gate delays. Each micrometre of resistor added 1.3 to 1.45 times as
   much pulse at ss and 0.77 to 0.85 times as much at ff_cold as at tt, because the detecting inverter and
   the loaded reset net turned the slow ramp into slow gate delays, and the gates alone still gave 150 ps at
   tt. A ramp starved from a current referenced to an NMOS threshold across an rppd spread in the same way
   (1.45 and 0.77). These figures come from trial decks of four detectors driven like the pump bench
   (tap-buffered inputs, the pump's NOR inputs as load, schematic), which are not kept.

Outputs lost at ss behind a gated output stage
   The overlap was then taken as the ramp time less an enable delay. Each output is enabled a fixed number
   of gates after its flip-flop sets and is turned off by a reset taken from the ramp, so the enable's gate
   spread is subtracted from the ramp. With a NAND of enable and reset and an inverter on each output, the
   outputs at ss peaked at 0.2 to 0.7 V once the overlap there fell below about 150 ps, since the output
   stage could not swing within the window (trial decks). Each output was then made a NOR of its enable
   and the ramp reset, with 4 um series PMOS.

Slow output fall moved the pump offset
   With a 1.5 um reset device on each output NOR the outputs fell in about 60 ps, and the pump offset was
   +31.5 ps at tt for a reset pulse of 86.9 ps (pump bench, schematic), because the pump's up and dn
   drivers answer a slow falling edge differently. A 3 um device gives a fall of about 15 ps and +0.2 ps.

Pump offset at ff_cold from a short overlap
   With the ramp inverter near the logic ratio and an 18 um resistor the pulse was 76.6, 89.9, 93.1 and
   64.3 ps (pump bench, schematic, all four corners met), but the pump offset at ff_cold was +3.29 ps, and
   +2.03 ps at 66.2 ps and +6.5 ps at 61.6 ps. The pump's drivers lose more of a short dn pulse, and up
   leads dn there by 1.5 ps, the same before and after the flip-flops' stacks and the ramp switches were
   swapped or made symmetric. An NMOS-heavy ramp inverter (0.7 um and 1 um) trips lower on the ramp, where
   the ramp spreads less against the enable delay, so the ff_cold pulse can be longer for the same ss
   pulse. With a 25 um resistor the pulse is 81.1, 83.6, 87.6 and 71.0 ps and the pump offset +0.21, +0.69,
   +0.39 and +1.33 ps (pump bench, schematic). The flip-flops keep their 4 um and 3 um stacks, because 2 um
   moved the ff_cold offset by +0.5 ps.

Reset cycle longer than the lag at the pump ceiling
   With that detector pfd_release gave no failure at any corner, but neither loop locked at tt. Released at the
   ceiling with the delayed edge 615 and 557 ps early, the slow and fast loops were still 520 and 517 ps early
   after 150 cycles, at vctrl 0.644 and 0.739 V (dll benches, tt, schematic). The reset started only after the
   ramp and the enable delay, about 250 ps after the later edge at tt, and ended about 350 ps later, so the dn
   flip-flop was ready again only about 610 ps after the later edge, while the delayed edge comes 390 to 440 ps
   after the reference edge at the ceiling. Every other delayed edge was lost, and the detector alternated
   between the right and the wrong pairing, which left the loop a small net charge a cycle. In a trial deck
   with dly 300, 450 and 690 ps behind ref, dly was paired with the following ref edge only at 690 ps at tt and
   only at 300 ps at ss_cold (every other cycle skipped at 690 ps), where the earlier detector pairs it at 450
   and 690 ps at tt. A stronger res NAND and pull-ups on rb from the inverted storage nodes did not change the
   pairing. The change was withdrawn and the detector keeps its gate-delay reset. Subtracting an enable delay
   needs flip-flops that clear within the old reset loop and outputs held by latches of their own until the
   ramp reset.

Arbiter, leaner attempt
-----------------------

A 26-transistor arbiter that remembers its last decision
   To cut the channel deck's CPU, arbiters of 22 to 26 transistors were tried against the 44 of the design.
   The best (single-inverter data taps, no output inverters, a latch set directly from the StrongARM
   outputs) resolved faster (24 ps at typical) but its decision depended on the previous one by 1.5 to
   2 ps, because the set device loads each StrongARM output differently in the two held states. PMOS-input
   versions were too slow (385 to 460 ps clock to q). The 44-transistor arbiter stays.

Channel deck
------------

Channel deck far over its CPU budget
   With 4300 PSP transistors the deck needs about 170 time points a simulated nanosecond, since some replica
   cell is always switching, and each Newton iteration costs about 22 ms of device evaluation. A 20 ps
   step limit, reltol 1e-3 and the KLU solver halved the cost against a 10 ps limit with the sparse solver;
   a 50 ps limit gained nothing more, and trtol had no effect.

Operating point with the sparse solver
   With the sparse solver the channel's operating point needed gmin and source stepping, took about 100 s,
   and settled 0.63 mA of contention current in the logic's flip-flops. KLU found a clean point in 18 s.

Channel deck over the sign-off time
   The first channel deck (reset, lock, six hits, a hit held for 50 ns, a hit after ready and a hit at the
   reset release, 272 ns) measured 242 time points and 25 CPU seconds a simulated nanosecond, which put it
   near 110 minutes at every corner and the sign-off run near its 120-minute limit. The six hits stay in
   the channel deck at every corner (204 ns), and the three handshake cases moved to a deck of their own
   at typical.

Fault aimed at a row that already failed
   The pump fault was first aimed at dll_slow_lock, which fails at ss and ff because of the pump's offset,
   so the fault could catch nothing there. It now aims at the locked control voltage, which holds inside
   its window at every corner.

Handshake-case deck slowed by its delayed-ready stimulus
   The deck fires a hit 1 ns after ready through a lossless transmission line and a behavioural source in
   the testbench. The line sets a breakpoint 1 ns after every slope change of its input, so the 100 ns deck
   had not finished after 47 minutes, against 33 for the 204 ns channel deck. The hit after ready is now a
   scheduled pulse 2.5 ns after the held hit falls, which is about 1.2 ns after ready rises at typical.

Hits inside the dead time at ss
   The six hits came 18 ns apart from cycle 100, and at ss_hot and ss_cold the channel re-arms about 19 ns
   after a hit (dead_time_ns 19.0 at ss_cold), so one and two hits found it busy and gave no word. The hits now
   come 22 ns apart, from cycle 75, once both loops have locked at the slowest corner (67 cycles at ff_cold).

Hits before the slow loop locks at ff_cold
   The hits start at cycle 75, after both loops lock at ss. At ff_cold the slow loop starts furthest from
   its period and settles within 5 ps only after 81.6 cycles (dll_slow bench of the sign-off run), so the
   first hits meet bias nets that still move by about 5 mV. The channel stays inside its rows there (mean
   LSB 26.59 ps, code error 0.49 LSB), but the hits must start after the latest lock over the corners,
   about cycle 90, which adds 15 ns to the deck. Not changed yet.

Hit phases placed for a 100 ps decision boundary
   The hits sat 330 to 1230 ps before a reference edge, which with the measured boundary covered codes 1 to 36
   at tt and put one hit on the far side of the boundary at some corners. Each hit now leads its source edge by
   the synchroniser bench's boundary, less the clock buffer's delay to the sampler, plus 30 to 970 ps, and the
   boundary is chosen by the supply (1.08, 1.2 or 1.32 V), since the two slow corners lie within 10 ps.

Bias excursion read during the line reset
   The first measure took the largest excursion of a bias net's period average from the hit until ready rose
   again, and read 8.2 mV on vbp_s at ss_cold. Nearly all of it is the kick of the line reset 6.5 to 8 ns after
   the hit, when the lines have finished timing, and it decays by about 12 ns. While the lines run the sag is
   0.3 mV on vbp_s and 0.8 mV on vbn_f. The excursion is now taken from the hit until done rises, and what is
   left one period before ready rises again is reported beside it.

Extracted array twice the transistors of the schematic
   Magic writes every finger as a transistor of its own, so the extracted array held 8432 transistors against
   3618 multi-finger devices in the schematic, and the channel deck on it ran past 52 CPU minutes at tt.
   tools/merge_fingers.py merges the fingers of each transistor into one device with the summed areas and
   perimeters, which signoff matches against the schematic before the netlist is simulated.

Synchroniser bench without a figure at ff_cold
   In the clean-clone sign-off run the bench's secant search of the fast bias stepped from 0.5 and 0.6 V to
   0.34 V at ff_cold, where the calibration cells no longer switched within the 3 ns run, so the measure
   failed and the bench gave no figure. The step is now held at 0.42 V or above, since the fast loop locks
   at 0.44 V there; the bench then gives every row at ff_cold (decision boundary 205 ps, stop_out 775 to
   783 ps, a signoff sim run at ff_cold), and the same figures as before at tt.

Every word full on the drawn array
   The channel deck on the array with its tap buffers beside the cells gave code 48 for every hit at every
   corner. At tt both loops stayed at the top of their control range (vctrl 0.98 and 1.00 V), and the
   channel drew 12.74 mW (12.37 mW idle). At ss_cold and ss_hot the slow loop stayed at 1.08 V and the fast
   loop settled at 0.75 and 0.78 V, the dead time grew to 22.2 and 25.7 ns against the 22 ns between hits,
   and three hits met a busy channel (at ss_hot they gave no word). At ff_cold both loops locked (0.59 and
   0.61 V) and every arbiter still read 1. A deck of the extracted array alone, with STOP 200 ps ahead of
   START on fixed biases, showed the cause there: with the clock 470 ps ahead of the data at tile 10 the
   strongarm decided for the data side, because track y of the core lay beside sa_a (4.25 fF) and pulled
   it down as y fell. With each side's track next to its own output the same deck clears every arbiter.
   The loops that cannot reach their delays are the cell wiring of the array layout entry above.

Code offset at ss on the drawn array
   With the cells redrawn in columns and resized (1.5 times the first starvers, twice the first switches),
   the channel deck on the drawn array (extracted and finger-merged, then run from a configuration of its own) gives
   every word at every corner run, and both loops settle within 3 mV of their control voltage by 45 to
   95 ns. The figures per corner are below (power includes 10 MHz of hits).

   =======  ========  ==========  ======  =======  =========================  ========
   corner   mean LSB  code error  words   power    locked vctrl, slow / fast  CPU
   =======  ========  ==========  ======  =======  =========================  ========
   tt       25.95 ps  0.37 LSB    6 of 6  5.27 mW  0.544 / 0.560 V            34.0 min
   ss_hot   24.98 ps  0.67 LSB    6 of 6  5.46 mW  0.669 / 0.732 V            30.9 min
   ss_cold  30.50 ps  2.12 LSB    6 of 6  5.52 mW  0.686 / 0.733 V            31.8 min
   ff_cold  25.97 ps  0.50 LSB    6 of 6  6.23 mW  0.474 / 0.484 V            40.5 min
   =======  ========  ==========  ======  =======  =========================  ========

   At ss_cold the mean LSB and the code error fail, and the fit hides a constant offset that grows from
   tt to ss: an interval of 82 to 89 ps reads code 6 at tt, 10 at ss_hot and 19 at ss_cold, against about
   3.5, and the hit of 1020 ps gives an all-ones word at both ss corners. Between the other hits the codes
   step by about 26 ps, and the fast line runs 99.2 ps a stage from STOP to done during every conversion,
   so the extra lead belongs to the first stages of the slow line or to the line inputs. The switches are
   twice their first width and the inputs carry the drawn wiring, so the synchroniser's START and STOP
   latches drive about twice the load they were sized for, and an edge slowed more on STOP than on START
   would give this offset; it has not been measured. At ss_cold arbiter 45 also read 1 in every word. Not
   mended. The deck with twice the first starvers gave 25.47 ps, 0.35 LSB and 4.67 mW at tt (32.5 CPU
   minutes), with lower control voltages (0.504 and 0.515 V) and so less bias current.

   The channel decks of the sign-off run now simulate this drawn array, where the shortest hit reads code 7 at
   tt, and mean_lsb and function stay on the pending list at ss_cold.

   A copy of the channel deck that also saved the P rail of stages 0 to 8 and every eighth stage, run to the
   first hit at tt and ss_cold (extracted array, not kept in the project), rules out the lines and their inputs.
   STOP reaches stage 0 79 and 76 ps after START, gains 25 to 27 ps a stage over every two stages, and passes
   START between stages 2 and 3 at both corners, as an interval of 89 and 82 ps should. The arbiters of stages 3
   to 6 at tt and 3 to 18 at ss_cold still read START first, although STOP leads there by up to 80 ps and by over
   300 ps. The offset therefore lies between the line taps and the arbiters' decisions on the drawn array, most
   likely the clock tap's run to the core, which a minimum tap buffer drives into the strongarm's clock load and
   which slows far more at ss 1.08 V 0 C than the data runs. Not mended.

Array layout
------------

Well tap short of its well at the row ends
   The first leaves drew the vdd tap 0.2 um from the leaf edge, inside a well that ends at the edge, so
   the kit's extra deck reported NW.e (0.24 um) at both ends of a row. The tap now stops 0.3 um short of
   each edge.

Isolated landing pads under the minimum area
   The drops from the Metal5 bias and reset straps to their tracks left single Metal3 and Metal4 pads of
   0.06 um2, 344 M3.d and M4.d markers against 0.144 um2. Each drop now has a 0.8 um landing bar on both
   metals.

Dense cut arrays at the old cut space
   Raising the rails to 2 um for the supply stacks gave cut arrays of four rows, where the kit asks for
   0.29 um between cuts (V1.b1 to V4.b1, about 400,000 markers). Arrays of four by four or more now use
   the wider space.

Fast replica tap fed only through the substrate
   In the first and last replica rows there is no slow replica cell, so the two slow tap slots stayed
   empty and the fast tap buffer had rails of its own that reached vdd and vss only through its well and
   substrate taps. The match passed, but the sign-off LVS refused the devices. Rails now run across the
   empty slots.

Idle current taken before the array had settled
   The first idle-current bench powered the extracted array up over 0.5 ns and took the current from 3
   to 4 ns, which read 1.1 mA at typical. A longer run read 227 uA at 6 ns and 41 uA at 9 ns, a decay
   near 2 ns as the bias nodes and starved cells settle through the bias resistance. The bench now
   drives the biases through 1 kOhm and takes the current from 14 to 16 ns.

Line cells loaded far more than their replicas
   Every port track first ran the full width of its leaf, so a line cell's output carried the 89 um input
   tracks of an arbiter while a replica cell's carried the 8 um tracks of a tap buffer. The extraction
   gave 61, 83 and 72 fF of wiring on a slow p, slow n and fast p output against 40, 48 and 37 fF in the
   replica. Port tracks now end at their last pin or access point, the input stages of the arbiter are
   drawn in the order of the tap buffer's, and the Metal4 runs to the loads end at the same x in line and
   replica rows. The outputs now carry 24.1, 26.7 and 21.0 fF in the line against 24.3, 27.0 and 21.3 fF
   in the replica.

Wide top metal straps too close together
   Supply straps over 5 um wide, 2 um apart and over 50 um long broke the kit's recommended TM2.bR (5 um).
   Straps over the cells are now under 4.9 um and 2 um apart, and the wide ones over the arbiters keep
   5 um to every neighbour.

Static drop over its budget with separate stacks
   Once the straps were spaced for TM2.bR, single cut stacks under each strap gave a bound of 0.184 mV
   on the unshared static drop, against 0.16 mV. The cuts from the rails to Metal5 now run along each
   whole rail stretch under a Metal5 bar, with top vias under every strap of the net, which gives
   0.099 mV.

Supply cuts against the arbiter's vdd tie and the entry buses
   The last supply stretch over the arbiter reached its vdd tie (V2.b), and the top vias of the rows next
   to the entry drew Topmetal1 within 0.7 um of a bus (TM1.b). The stretch now ends short of the tie, and
   each Topmetal1 strap joins its own bus and stops 2 um short of the other.

Line strap drop during a conversion
   With the line's straps fed from the entry alone, the bound on the drop in the straps at the tail
   tile during a conversion was 0.35 mV, or 0.21 ps a cell, against the 0.1 ps of design review R11.
   The straps now also reach a second pair of buses above the tail, which puts the worst tile in the
   middle of the column at a quarter of the end-to-end resistance, 0.087 mV or 0.05 ps.

Channel fails at typical with the extracted array
   The channel deck at typical on the extracted array (before the second supply entry and the spread
   Metal4 runs) read a mean LSB of 103.4 ps against 22 to 28 ps, a code error of 48 LSB, two of six hits
   without a word, and 12.96 mW (12.74 mW idle). The extraction gave 25.9, 29.6 and 23.1 fF of wiring
   on the slow p, slow n and fast p outputs of a line cell, against the 1.5 fF that the cells were
   sized with, and 13.2 fF of it coupled the slow p and n outputs, which switch against each other,
   through the parallel Metal4 runs 0.3 um apart. The runs now lie 0.8 um apart with the fast run
   between the slow ones, which gives 20.2, 23.0 and 20.9 fF and 4.8 fF between the slow outputs. The
   channel has not been run again on that layout, and the cells are not sized for these loads. A run on the
   earlier layout with the fingers merged was stopped after 37 CPU minutes at tt, unfinished. Widening the
   cells for 20 fF would take about three times the starving current and bias area, which the power row and
   the bias poles of design review C1 cannot give, so the layout must bring the loads down instead: the
   arbiter's input stages belong beside the cells, with the long runs behind their buffers. Until then the
   channel decks of the sign-off run simulate the schematic array, and configs/channel_extracted.toml runs
   them on the drawn one.

Layout fault patch against the former runs
   Once the tap buffers moved beside the cells, the layout fault's patch no longer applied (its one hunk
   failed), so the sign-off run reported the fault as an error. The patch now feeds the clock tap buffer
   of every row from the slow cell's out_p column, which the match with the schematic refuses.

Stacked tap buffer under the minimum cut and area rules
   The tap buffer is drawn with each PMOS straight above its NMOS, to keep the jog from the cell short.
   The minimum NMOS has a wider contact pitch than the PMOS, so the two drain cuts overlapped (182 V1.a
   markers), the input track of 0.3 um stayed under the Metal2 area (182 M2.d), and the Metal3 drops of
   the last cell in each chain under the Metal3 area (4 M3.d). The pair now shares one cut, a port track
   is at least 0.8 um long and those drops are 0.4 um longer.

Cell outputs still carry the cell's own wiring
   With a tap buffer drawn beside each tapped output, in line and replica rows alike, a line cell's slow
   p, slow n, fast p and fast n outputs carry 14.8, 12.9, 13.6 and 9.9 fF of wiring (the replica cells
   14.6, 12.7, 13.5 and 9.8 fF), down from 20.2, 23.0, 20.9 and 10.0 fF. What is left belongs to the
   cell: output tracks of 10 to 13 um across its devices, the Metal3 chain of one row pitch (15.1 um) to
   the next cell's input track, and 3.7 to 4.4 fF between the p and n outputs, which switch against each
   other. A chain of seven cells at vctrl 0.75 V slows by about 6 ps a fF at tt and 10 ps a fF at
   ss_cold (80 ps with no wiring, 178 ps with 10 fF on each output at ss_cold), so neither loop can
   reach its delay with this wiring except near ff. The cells must be sized for about 13 fF of wiring,
   or drawn far smaller; neither is done yet.

Arbiter bench without a figure at ss 1.32 V 0 C
   A fine sweep of the data lead widened to ±32 ps (129 points 0.5 ps apart) reached the decision boundary
   at ss 1.32 V 0 C, but only one resolved decision on each side lay in the fit window, against the three
   that the fit needs, so the bench still gave no figure there. The boundary lies 36 to 40 ps from the
   nominal lead at that crossing. The bench now sweeps the lead in 4 ps steps first and centres its fine
   sweep of ±16 ps on the boundary found, which gives +25.3 ps there (pending, outside the stretch of ±15 ps).

Cell wiring of a leaf drawn in one row
   The delay cell's eleven devices stood in one row 28.6 um wide, so each output track ran 10 to 13 um
   across the cell beside the starved source nodes (2.6 fF between out_p and sn_b) and next to the other
   output (4.4 fF). The cell is now drawn in six columns, each PMOS over its NMOS, with each starver beside
   its switch and the keepers between the inverters, and every net has a fixed track slot. The outputs are
   two slots apart and clear of the bias tracks, and the tap buffer's input is kept away from its first
   stage's output. With the first cell sizes the extraction gave 9.3, 9.0, 8.8 and 6.5 fF on a line
   cell's slow p, slow n, fast p and fast n outputs (replica 9.2, 8.8, 8.8 and 6.4 fF), down from 14.8,
   12.9, 13.6 and 9.9 fF. The aim of about 3 fF is not met. What is left is a net's length, which the
   column floorplan sets: the Metal3 chain of one row pitch (about 12 um), the Metal4 jog to the tap
   buffer (8 to 15 um), and Metal1 across the track band at four stacked gates and drains.

Metal3 drops of the last cells under the minimum area
   Once the out tracks moved to the top slots, the Metal3 stub that lets the last cell of each chain
   reach its jog was 0.69 um long, under the Metal3 area (4 M3.d markers). It is now at least 0.8 um long.

First cell sizes too slow for the drawn wiring
   A chain of the first-size cells with 8.5 fF on each output and 0.8 fF between them ran 189 ps a cell
   at ss 1.08 V 85 C and vctrl 0.7 V, against 84.5 ps with no wiring, so the fast loop could not reach
   100 ps inside its window. A chain with three times the starvers and the first switches still gave
   103 ps at vctrl 0.75 V, so the switches are now twice as wide as well. With twice the starvers the
   extracted array (replica chains at 1 GHz on fixed biases from the delay table) gave a fast cell of
   91.2 ps at ss 1.08 V 85 C and vctrl 0.7 V and a slow cell of 112.8 ps at ff 1.32 V 0 C and 0.45 V.

Slow loop rang at ff 1.32 V 0 C with twice the starvers
   Twice the starver gate area on the bias nets halves the bias poles, and the dll_slow bench (schematic)
   at ff_cold then never settled within 5 ps in 150 cycles: it overshot by 390 ps and still rippled by
   13.8 ps, against a lock in 67.6 cycles with the first cell. The starvers are now 1.5 times their first
   size, and the same bench locks in 95.6 cycles with a 267 ps overshoot. The fast cell on the extracted
   array then takes 103.3 ps at ss 1.08 V 85 C and vctrl 0.7 V, so the fast loop locks near the top of its
   window there. A line cell's outputs carry 10.1, 9.7, 9.6 and 7.0 fF of wiring (replica 10.0, 9.6, 9.5
   and 7.0 fF). Of the 10.1 fF on the slow p output, about 5 fF goes to vss and vdd (mostly substrate),
   1.1 fF to the slow n output and 1.4 fF to the switch's own source nodes.

Static drop over its budget at the larger replica current
   The replica chains of the cells with twice the starvers drew 1.48 mA at 1 GHz on the drawn array at
   typical (vctrl 0.5 V), which the bound keeps, against
   the 0.83 mA that the drop bound had assumed, and the narrower cell left one strap of a net over some
   cells. The bound came to 0.237 mV against 0.16 mV. The narrow straps now alternate along the whole row
   so that every cell has both nets above it, the replica straps also reach a pair of buses below the
   first replica row, and each Metal5 bar reaches 2 um into its row for more top vias, which gives
   0.124 mV.

Idle current read while the array settles
   With the resized cells the array_idle bench read 22.6, 20.0 and 26.6 uA at tt, ss_hot and ff_cold
   against 25 uA, up from 6.0, 5.4 and 7.1 uA. A 40 ns run at ff_cold reads 26.7, 3.8 and 0.76 uA from
   14, 24 and 38 ns on, so the figure is the settling of the larger bias loads, not rest current. The
   bench now runs 26 ns and takes its window from 24 to 26 ns.

Power
-----

Channel power over the specification at typical
   The power bench (each block on its own supply, tt) gave 4.09 mW before any cut: 3.97 mW idle and 12.1 pJ a
   hit, as the channel deck of the first landing (4.08 mW). The two replica biases drew 1.37 mW, the pumps, PFDs
   and pump buffers 0.98 mW, the replica chains with their taps 1.16 mW, the clock buffer 0.26 mW and the
   synchroniser 0.19 mW, against 1.2, 0.15, 0.8 and 0.35 mW (clock buffer and synchroniser together) in the
   architecture's budget. Stopping the gate clock cells between hits and taking the synchroniser's clock branch
   straight from the input pin brought the channel to 3.93 mW (3.79 mW idle and 13.2 pJ a hit), and the channel
   deck at tt gave 3.92 mW. The row stays unmet: the excess lies in the pumps, PFDs and buffers and in the
   replica chains.

Pump buffer tails at a quarter of the pump current
   The idle node buffer's two tails copied the whole pump current, although at lock the switched currents
   cancel on idle and the buffer carries only their mismatch. At a quarter it stayed stable (68 to 77
   degrees), but idle settled 6 to 9 mV off and the pump offset at tt moved from -0.81 to -2.01 ps (pump bench,
   schematic), just outside its row. At half the pump current the offset is -0.64, -0.62, +1.07 and +0.61 ps at
   tt, ss_hot, ss_cold and ff_cold, the margin 65 to 75 degrees (cp_buffer bench), and each loop's detector,
   pump and buffer draw 392.5 and 396.6 uA against 410.6 and 416.7 uA (power bench, tt), 0.95 mW for both
   loops against 0.99 mW. The pump runs near 20 uA in the loops, so its static branches take only about
   130 uA a loop. The rest, about 270 uA a loop, is the 1 GHz switching of the detector's wide reset and
   clock-to-output devices and of the pump's switch drivers. The row stays unmet: the cut to 0.5 mW lies in
   those gates, and each of them sets the overlap or the switch timing that the pump offset rests on.

Phase detector with a ramp reset
   The detector whose reset came from an rppd ramp less an enable delay drew 286 uA at tt against 192 uA
   for the gate-delay detector (trial deck of one detector with aligned, tap-buffered inputs and the pump's
   NOR inputs as load, on its own supply), because its enable chains and output NORs switch every cycle. The
   flip-flops' reset pull-up and clock-to-output stacks could not be narrowed in it either, since 2 um moved
   the pump offset at ff_cold. It was withdrawn for its reset cycle (section "Phase detector reset"), so the
   detector's share of the power is unchanged.

Free-running gate clock cells
   The synchroniser's five gate clock cells ran on every reference edge and drew most of its 158 uA. They now run
   only from a hit until reset, behind a NAND and a pass gate that take the place of the reference inverter.

Gate clock enable behind the sampler data
   The first enable came from the latched hit through an inverter and a NOR that also switched the sampler's foot.
   It rose 130 ps after the latch, which for a hit 210 ps ahead of an edge was after the edge, so the sampler
   evaluated mid-phase on data that had already arrived and every hit stopped on the first edge, up to 120 ps
   late. The sampler's foot went back to reset alone.

Enable load on the start path
   An inverter for the enable on the latched hit delayed START and the sampler data by 20 ps and moved the window
   to 85 to 1057 ps at tt. Taken from h_x through a small NOR, the enable came too late, and STOP came up to 60 ps
   late for hits up to 120 ps past the boundary (offset spread 37 ps). The enable now follows the hit pin and arm
   through an AOI21 and a NOR and is held by the latched hit, which gave a window of 53 to 1043 ps at tt against
   51 to 1034 ps before the change.

stop_out after the Gray count's stable window at ss_cold
   With the synchroniser bench's bias trimmed on tapped cells, as the fast loop locks them, stop_out came 0.90 ns
   after the reference edge at the clock buffer input at tt and 1.19 to 1.23 ns at ss_cold, after the count's
   stable window. The clock buffer's synchroniser branch ran four stages behind its input inverter. Two stages
   straight from the input pin give 0.81 ns at tt, 1.04 to 1.07 ns at ss_cold and 0.68 ns at ff_cold.

Synchroniser bench cycle too short at ss
   With the resets moved 250 ps earlier, so that they fall 0 to 200 ps after the buffered edge, a STOP that moved
   to the next edge at ss_cold came after the next cycle's reset and was counted as a STOP without START. The
   bench's cycles are now 5 ns long.

Pump current by stage at typical
   Each switch-driver stage of the loop pump in the pump bench's deck got its own supply meter (tools/pump_probe.py,
   tt, schematic, pump current 27 uA). The pump with its buffer drew 237 uA.

   .. list-table::
      :header-rows: 1

      * - Part
        - up driver (uA)
        - dn driver (uA)
      * - NOR stage
        - 13.2
        - 13.1
      * - first inverter
        - 24.6
        - 24.2
      * - second inverter and pass gate
        - 10.0
        - 9.9
      * - cross-coupled pair
        - 5.6
        - 5.4
      * - skewed stages
        - 12.3
        - 11.4

   The bias branches took 77.6 uA and the buffer 30.1 uA. With the power bench's 392.5 and 396.7 uA for the
   detector, pump and buffer of each loop (tt, pump current near 20 uA), the detector takes about 150 uA a loop
   and the drivers about 130 uA.

Switch drivers cut
   The first inverter draws the most because it drives the pass gate and, through it, uq against the
   cross-coupled pair. Every cut tried broke the switch timing (pump bench deck, tt, schematic):

   * Without the first inverter, the NOR driving the second stage and the branches swapped: the drivers drew
     121 uA, the pulses at the switches grew to 167 ps and seed 1 gave -22.7 ps. Abandoned.
   * The first inverter at half width, also with the cross-coupled pairs twice as long: the pass-gate branch
     no longer overturned the cross-coupled pair, so ui and uq stopped switching and the switch gates stayed
     put.
   * The first and second stages at half width without the cross-coupled pairs: 80 against 130 uA, but the
     offset at tt moved to -8.8 ps (-4.7 ps with narrow cascodes on both tails) and seed 1 gave -19.5 ps.
   * The cross-coupled pairs twice as long alone: 5 uA less and -3.1 ps at tt.

   The drivers keep their sizes and the row stays unmet. A cut needs the cross-coupled pairs replaced and the
   offset centred again at every corner.

Logic flow
----------

Slow-corner setup slack of -1.17 ns after synthesis
   The flow's speed script maps with ABC's area-flow mapper, which gave this logic longer paths at the slow
   corner (-1.17 ns) than the area script's delay-oriented map (-0.76 ns). The flow sets ABC_AREA = 1.

Flow over its CPU budget
   The first run took 6.8 CPU minutes, about 50 s of it pin access, done once in global routing and again
   in detailed routing, and slower still on the platform's own tracks. The flow now makes tracks at the
   cells' pitches and passes -no_pin_access to detailed routing, which reuses global routing's access
   points. Routing still ends with no violation.

Wrapped arithmetic operators
   SYNTH_WRAPPED_OPERATORS stops the flow unless OPENROAD_HIERARCHICAL is set, and with it set the slow
   setup slack fell to -1.72 ns. It is not used.

Encode stages too deep for 500 MHz
   With the Gray-to-binary conversion as a serial chain of up to eleven XORs, the sum of eight group
   counts in one stage and the subtraction with its wrap in another, 40 endpoints missed setup at the slow
   corner by up to 0.99 ns (1.08 V, 125 C, 5 % derate), and repair after global routing then added a chain
   of 14 small buffers on one of them. At that corner a 2 ns cycle holds about five gates after clock to
   output, setup and uncertainty. The encode was split into shorter stages (doc/logic.rst).

Logic and its testbenches
-------------------------

Word bits above 32 lost in d_cosim
   Icarus passes one 32-bit value per port to ngspice, so every bit above 32 of a 48-bit input port
   arrived as X, Z or garbage. The word now enters the cosimulated wrapper in two 24-bit ports.

Reset from time zero never reached the registers
   Under d_cosim the inputs are set before the Verilog processes start, so a reset held low from t = 0
   gave no edge, every register stayed X and ready never rose. The wrapper hands each pin's level to the
   logic 1 ps after the start.

Unknown outputs after reset in the testbench
   rst_n initialised to 0 in its declaration gave no falling edge, and 21 outputs read unknown after reset.
   It is now left undriven and set to 0 at t = 0.

Testbench clock never toggled
   A negative start delay kept clk still. The clock now starts at its first edge.

Word missed by the output check
   Sampling ts_valid at the next clk edge missed a word that was output 250 ps before a reset. The check
   samples 10 ps after the output edge.

XSPICE tightened the step control of the whole deck
   ngspice sets the truncation-error tolerance of the whole circuit to 1 when any XSPICE device is present,
   which slowed the transistors of the channel decks. Both decks set xtrtol=7, ngspice's default.

Dead time with the logic
   The logic's ack register adds one clk cycle on each side of the handshake, so hit to ready again took
   21.1 ns at tt (channel deck run at tt with the logic), past the deck's 22 ns spacing. The hits are now
   26 ns apart (design review L5).

Error and noise model
---------------------

DLL decks on the schematic replica
   The model's first DLL decks locked the schematic replica chain, near 0.48 V at tt, where the drawn line
   cells run about 60 % slow (around 200 ps), because each drawn cell output carries 7 to 10 fF of wiring.
   The decks now lock the drawn replica chain, cut from the extracted array with its wiring capacitors.

Model codes 2 to 3 below the transistor codes
   The array deck started each conversion 0.6 ns after the line reset. The first slow stages depend on how
   long the line has rested, and the first 16 took 85 ps longer after 0.6 ns than after 1 ns. The deck
   resets the lines for 1.5 ns and rests them 2 ns before each START, close to the channel's rest at its
   dead time. Agreement at tt went from 3 to 1 LSB.

Start-up reset kicked both control voltages
   The six-hit run starts from its operating point with rst_n low, and that reset pumps both controls up by
   about 12 mV at tt. The first hit comes at reference cycle 14; later hits still see 1 to 5 mV of
   control offset.

Offset fit picked a tilted line
   Choosing the offset line's slope by the widest gap always favoured a positive slope. The fit keeps the
   smallest slope that leaves the fewest decisions wrong.

.noise deck aborted
   Its input source had no AC value, and a batch deck whose only analysis is in a control block reports an
   error. The source has `ac 1` and the deck an `.op` line.

Reduced accuracy in the model's DLL decks
   To save CPU the model's DLL decks run at reltol 1e-3 with a 20 ps step, which moved the static phase
   error by up to 1.7 ps against the DLL benches (reltol 1e-4, 10 ps) on the schematic replica.

Faulted line did not reach stage 48 in time
   With the planted replica fault the slow line had not reached stage 48 when the array deck sampled the
   taps 6.4 ns after START, and the bench stopped. The deck samples 7.5 ns after START, with its slot
   grown to 11.1 ns so that the rest stays 2 ns.

Arbiter states from the operating point
   The arbiters have no reset, and the operating point leaves some of them high or at mid-rail. In the
   array deck this gave 12 wrong decisions at ss_cold, so the deck sets every thermometer output to 0
   at the operating point. The six-hit run is left as the channel is: at ss_cold stages 46 to 48 stay
   high through all six words, and stages 42 and 43 through the first, so its codes carry ones that no
   decision wrote. This is a fault of the channel and is not mended.

Decisions still moving at ss_cold
   At ss_cold the array deck's three conversions read codes 19, 28 and 38 at 6.4 ns after START and 21,
   29 and 41 at 7.5 ns, because the arbiter core regenerates slowly with its drawn wiring (design review
   G6). The model's straight-line offset leaves two decisions wrong, and agreement at ss_cold is 5 LSB
   against 1. Not mended.
