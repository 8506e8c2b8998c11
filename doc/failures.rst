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
   channel has not been run again, and the cells are not yet sized for these loads.
