badtick datasheet
=================

badtick converts the time from a discriminator hit to the next usable 1 GHz reference edge into a
48-bit thermometer word with a 25 ps LSB. The slow line (125 ps cells) carries START and the fast line
(100 ps cells) carries STOP. Each line takes its cell delay from its own delay-locked loop, whose replica
cells lock to one reference period, so the LSB needs no trim at any corner.

Every figure below names the run that made it. The channel decks simulate the drawn array's extracted
netlist (capacitance only); every other bench simulates the schematic. "Sign-off run" is `signoff run
signoff/badtick.toml` of this landing, at the corners of the limits file: tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.08 to 1.32 V, sg13_lv devices only
   * - Temperature
     - 0 to 85 C
   * - Reference clock
     - 1 GHz, rising edges used
   * - Logic clock for the handshake
     - 500 MHz

Ports
-----

The channel and its timestamp logic together form one readout channel. The chip sees the logic's outputs,
and the channel's own ready only through the logic's handshake (doc/logic.rst).

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Direction
     - Function
   * - vdd, vss
     - channel
     - supply
     - 1.2 V (1.08 to 1.32 V)
   * - ref_clk
     - channel
     - in
     - 1 GHz reference, rising edges used
   * - hit
     - channel
     - in
     - discriminator output, the rising edge is the event
   * - rst_n
     - channel and logic
     - in
     - resets both DLLs to minimum delay, the conversion path and the logic. After power-up it must stay low
       for at least 1 us once vdd is within 1.08 to 1.32 V, because a shorter reset can leave both loops with
       no edges, never locked (Power-up reset)
   * - therm0 to therm47
     - channel to logic
     - out
     - thermometer word, held in the arbiters until the next STOP
   * - stop_out
     - channel to logic
     - out
     - STOP, clocks the logic's Gray capture register
   * - word_valid
     - channel to logic
     - out
     - the word is latched and the lines are reset, held until ack
   * - ack
     - logic to channel
     - in
     - the logic has read the word
   * - clk
     - logic
     - in
     - 500 MHz logic clock
   * - gray[11:0]
     - logic
     - in
     - the chip's coarse count, changes 0.2 to 0.4 ns after each rising reference edge
   * - timestamp[17:0], ts_valid
     - logic
     - out
     - (40 x coarse - fine) mod 163840 in 25 ps units, one clk cycle valid with each kept word
   * - fine[5:0], coarse[11:0], overflow
     - logic
     - out
     - the word's number of ones, the captured count in binary, an all-ones word
   * - ready
     - logic
     - out
     - low for 64 clk cycles (128 reference cycles) after rst_n rises, while words are acked and dropped

Power-up reset
--------------

Under rst_n each pump drives its loop filter up to the pump ceiling, the minimum-delay end, against the
three-quarter bleeder, while the pump's rppd reference is still charging its mirror gates. Until vctrl
is near that value, the shaping cell that drives the detector's reference input is starved, so a reset
released earlier can leave neither detector input toggling. The pump then never acts, neither loop locks,
and only another reset recovers. rst_n must therefore stay low for at least 1 us after vdd is within
1.08 to 1.32 V, a little over twice the longest settling below. Every bench of the project starts from
the operating point with rst_n low, whose vctrl (the pump ceiling under reset, Delay-locked loops) equals
the value that the run below reaches at each corner.

The settling comes from the power-up reset run: dll_control with its bias nets loaded by a line's starving
gates and its detector inputs held low, vdd ramped from 0 V in 1 ns with rst_n held low, simulated for 2 us
at each corner of the limits file (schematic, `signoff sim` through a configuration under build/, run once
for this landing, deck not kept). Settling is counted from the end of the ramp until vctrl stays within
10 mV of its value at 2 us. vbn and vbp settle before vctrl at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - vctrl under reset (V)
     - 0.962
     - 0.876
     - 0.884
     - 1.049
   * - settling of vctrl after a 1 ns ramp (ns)
     - 342
     - 451
     - 484
     - 255

Specification
-------------

Every row of the specification, from the clean-clone sign-off run of this landing. The channel rows come
from the channel deck on the extracted array, the DLL rows from the schematic dll benches, and INL,
precision and agreement from the error model, whose decks simulate the extracted array.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - mean LSB (ps)
     - 25 ± 3
     - 26.27
     - 25.00
     - 30.55 (missed)
     - 26.47
     - extracted
   * - hit to word with the lines reset (ns)
     - 10
     - 8.27
     - 9.21
     - 9.21
     - 7.69
     - extracted
   * - code error over the channel deck's six hits (LSB)
     - 1
     - 0.34
     - 0.67
     - 2.13 (missed)
     - 0.61
     - extracted
   * - power at 10 MHz hits (mW)
     - 3 at tt
     - 5.27 (missed)
     -
     -
     -
     - extracted
   * - DLL lock, slow / fast (cycles)
     - 200
     - 60.7 / 60.7
     - 57.8 / 37.8
     - 57.8 / 50.8
     - 95.6 / 95.6
     - schematic
   * - static phase error, slow / fast (ps)
     - ±5
     - -0.69 / -0.35
     - +0.56 / +0.86
     - +0.05 / -0.33
     - -2.09 / -1.48
     - schematic
   * - static phase error under mismatch (ps)
     - ±5
     - slow -11.51 to +4.23, fast -6.19 to +3.57 (missed by 3 and 2 of 8 samples)
     -
     -
     -
     - schematic
   * - INL after an endpoint fit, 8 samples (LSB)
     - 2
     - 0.51 to 1.09
     -
     -
     -
     - model
   * - precision (ps rms)
     - 12 at tt
     - 10.29
     -
     -
     -
     - model, jitter estimated from .noise
   * - model against transistor code (LSB)
     - 1
     - 1
     - 1
     - 5 (missed)
     - no figure
     - model and extracted
   * - logic bench failures, unknown outputs
     - 0, 0
     - 0, 0
     -
     -
     -
     - Icarus
   * - flow setup / hold slack at slow and fast (ns)
     - 0
     - slow +0.076 / +0.189, fast +0.885 / +0.050, no routing violation, 5 % derate
     -
     -
     -
     - OpenROAD flow
   * - area of the drawn array (um2)
     - reported
     - 112,059
     -
     -
     -
     - drawn

The timestamp logic takes 23,085 um2 of standard cells and 1.79 mW at typical (flow's power report at
1.2 V and 25 C, inputs once in 50 clk cycles, words gated into their registers by clock gates); it is
reported beside the channel's power and is not part of the channel's 3 mW. The model's figures at every
corner and sample are in doc/model.rst.

.. image:: inl.png

INL of the eight fixed-seed mismatch samples at typical, from model_mismatch of the clean-clone sign-off
run (model, extracted array, plotted by tools/plots.py).

Channel
-------

The channel deck resets the channel, lets both loops lock and fires six hits from reference cycle 95, once
both loops have locked at the slowest corner, 26 ns apart, beyond the dead time with the timestamp logic.
Each hit leads a reference source edge by the synchroniser's decision boundary plus 30 to 970 ps, so that
the six intervals span the window at every corner; the boundary is taken from the synchroniser bench and
the clock buffer's delay for each supply. ref_clk, hit and rst_n come through source resistors with 40 ps
edges. The timestamp logic itself (the RTL in Icarus through ngspice's d_cosim, with a Gray count of the
reference that changes 0.3 ns after each rising edge) runs at 500 MHz, reads the word and returns ack
through a 50 ps edge and 200 ohm. Every bridge between the two simulators switches at vdd/2 with a 10 ps
delay, and every pin that the logic reads carries a kit inverter as its input load. The first hit's word
falls in the logic's ready hold and is acked and dropped. Each kept word's timestamp, fine and coarse must
equal 40 times the count of the reference edge that became STOP less the channel's own code. The code error is the largest residual
of a straight-line fit of code against the interval at the array's inputs, mean LSB is the inverse slope of
that fit, and a hit that gives no word or two words counts as a full-scale error (48). The six hits' shortest
intervals are 81 to 100 ps, so they leave out the shortest intervals of the window, where the arbiters'
offset compresses the codes, and the code error does not describe that end of the window. Power is the idle
power over the 15 ns before the first hit plus 10 MHz times the mean energy of the first five hits, each
taken up to the next hit. stop_out is timed from the rising reference edge whose gate clock passed STOP.
The bias excursion is the largest change of a bias net's one-period average while the lines run, against
the period before the hit, and the residual is what is left one period before ready rises again. Figures
from the channel decks of the sign-off run of this landing (extracted array).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - codes of the six hits
     - 7, 14, 21, 28, 35, 43
     - 10, 19, 25, 33, 40, 48
     - 19, 22, 30, 36, 43, 48
     - 5, 13, 19, 27, 33, 41
   * - intervals at the line inputs, shortest to longest (ps)
     - 89 to 1034
     - 84 to 1025
     - 81 to 1020
     - 100 to 1041
   * - code error over the six hits (LSB)
     - 0.34
     - 0.67
     - 2.13
     - 0.61
   * - mean LSB (ps)
     - 26.27
     - 25.00
     - 30.55
     - 26.47
   * - hit to word_valid with the lines reset, worst hit (ns)
     - 8.27
     - 9.21
     - 9.21
     - 7.69
   * - hit to ready again with the logic, worst of the first five hits (ns)
     - 21.1
     - 21.9
     - 21.9
     - 18.7
   * - stop_out after its reference edge (ns)
     - 0.678 to 0.681
     - 0.846 to 0.849
     - 0.849 to 0.853
     - 0.583 to 0.596
   * - bias excursion while the lines run, worst net (mV)
     - 1.32
     - 1.29
     - 1.09
     - 7.23
   * - bias residual at re-arm, worst net (mV)
     - 1.40
     - 0.70
     - 0.69
     - 4.35
   * - idle power (mW)
     - 4.99
     - 5.20
     - 5.24
     - 5.91
   * - energy of one hit (pJ)
     - 27.4
     - 26.7
     - 27.8
     - 31.7
   * - power at a 10 MHz hit rate (mW)
     - 5.27
     - 5.46
     - 5.52
     - 6.23

The time from a hit to ready again is the dead_time_ns that the channel deck prints over its first five
hits, with the logic's handshake at 500 MHz, on the extracted array. It moves with the hit's phase against
the reference and against clk, and the five hits do not cover every phase, so these figures are not a
bound, and hits spaced at them can find the channel busy.

At both ss corners the codes carry a constant offset that grows from tt: the shortest interval reads code 7
at tt, 10 at ss_hot and 19 at ss_cold, and the longest reads 48, an all-ones word. At ss_cold the offset
breaks the straight line, so the code error (2.13 LSB) and the mean LSB (30.55 ps) miss their rows. The
lines themselves are right: a copy of the deck that saved the line taps shows STOP passing START between
stages 2 and 3 at tt and ss_cold, while the arbiters of stages 3 to 6 at tt and 3 to 18 at ss_cold still
read START first. The offset lies between the taps and the arbiters' decisions on the drawn array, most
likely the clock tap's run to the core (Design failures, section Channel deck). stop_out is within the 0.5 to 1.1 ns of the project's own rows at every corner. The bias
excursion at every corner is far above the 0.12 mV that 0.1 ps a cell allows at typical (a stretch row). At
ff_cold the excursion and the residual are 7.2 and 4.3 mV, because the loops, which overshoot by 267 and
312 ps after the release, are still settling when the hits start.

The power is 5.27 mW at tt against 3 mW. On the schematic array with the first cell sizes it was 3.38 mW
(clean-clone sign-off run of the landing before). The replica chains switch the drawn wiring at 1 GHz, and
the resized cells lock at a higher bias current.

.. image:: codes.png

Codes of the six hits against their intervals at typical, from the channel deck of this landing's sign-off
run, on the extracted array (plotted by tools/plots.py).

Delay-locked loops
------------------

Both loops start from reset at the pump's ceiling, the minimum-delay end, and pump down. The start mask
drops the first reference edge after the reset release, so the delayed edge of wave n is compared with
reference edge n+1. Each steering pair of the pump switches make-before-break, so its tail never collapses
and both pulses reach their full current. Figures from the dll_slow and dll_fast benches of the
sign-off run of this landing (schematic, 150 cycles, each chain with its tap loads and its bias nets loaded by a whole line's
starving gates). Lock is the cycle after which the phase error stays within 5 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - slow lock (cycles)
     - 60.7
     - 57.8
     - 57.8
     - 95.6
   * - slow static phase error (ps)
     - -0.69
     - +0.56
     - +0.05
     - -2.09
   * - slow locked vctrl (V)
     - 0.482
     - 0.540
     - 0.583
     - 0.432
   * - fast lock (cycles)
     - 60.7
     - 37.8
     - 50.8
     - 95.6
   * - fast static phase error (ps)
     - -0.35
     - +0.86
     - -0.33
     - -1.48
   * - fast locked vctrl (V)
     - 0.506
     - 0.581
     - 0.615
     - 0.450
   * - pump ceiling under reset (V)
     - 0.962
     - 0.876
     - 0.884
     - 1.049
   * - loop gain, slow / fast (per cycle)
     - 0.12 / 0.16
     - 0.24 / 0.21
     - 0.17 / 0.18
     - 0.14 / 0.10
   * - overshoot past lock, slow / fast (ps)
     - 78 / 101
     - 18 / 3
     - 11 / 1
     - 267 / 312

Both loops hold within 2.1 ps and lock within 96 cycles at every corner. At ff_cold they lock last, because
the pump's ceiling puts them furthest from their period at the release, and they overshoot by 267 and 312 ps
on the way. The resized delay cells carry 1.5 times the starving gate area on the bias nets, which lowers
the bias poles by as much and slows the lock at ff_cold from 67.6 and 69.6 cycles with the first cell.

Under mismatch at typical (8 fixed seeds, sign-off run) the slow loop settles at +2.97, -11.51, -3.41,
+0.83, +4.23, -10.47, -3.95 and -8.77 ps and the fast loop at +3.30, -6.19, -3.31, -5.31, -1.42, +3.57,
-0.56 and -1.70 ps for samples 1 to 8. Samples 2, 6 and 8 of the slow loop and 2 and 4 of the fast loop lie
outside 5 ps, so they never lock by the 5 ps rule; the others lock in 53.7 to 82.7 cycles. The pump bench
under the same seeds splits the spread into the detector's output widths, the pump's driver stages and the
charge of the steering tails (doc/failures.rst).

Blocks
------

Figures of the block benches in the sign-off run (schematic).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - delay_cell, first edge after rest minus steady 1 GHz delay, worst in the lock region (ps)
     - 13.87
     - 7.75
     - 5.71
     - 0.59
   * - delay_cell, delay slope near 125 ps (ps/mV)
     - -0.74
     - -0.55
     - -0.58
     - -0.93
   * - arbiter, aperture offset (ps)
     - +0.9
     - -8.3
     - -8.3
     - +3.8
   * - arbiter, resolution time constant (ps)
     - 33.3
     - 68.0
     - 106.3
     - 16.5
   * - arbiter, clock to q with data 50 ps ahead (ps)
     - 288
     - 480
     - 503
     - 190
   * - arbiter, kickback on the line rail (mV)
     - 0.41
     - 6.77
     - 2.09
     - 0.38
   * - synchroniser, decision boundary, hit before the buffered reference edge (ps)
     - 298
     - 437
     - 446
     - 226
   * - synchroniser, interval at the line inputs, shortest to longest (ps)
     - 75 to 1065
     - 64 to 1048
     - 69 to 1056
     - 87 to 1084
   * - synchroniser, path-offset spread (ps)
     - 6.7
     - 11.0
     - 8.3
     - 11.5
   * - synchroniser, stop_out after its reference edge (ps)
     - 843 to 850
     - 1014 to 1021
     - 1022 to 1026
     - 749 to 757
   * - synchroniser, resets that left STOP without START; boundary hits with two STOPs or none
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
   * - pump, up / down current at 20 uA bias (uA)
     - 27.3 / 27.1
     - 25.2 / 25.1
     - 25.0 / 24.9
     - 29.8 / 29.6
   * - pump, offset with aligned inputs at 20 / 50 uA (ps)
     - -0.64 / +1.83
     - -0.62 / +11.03
     - +1.07 / +8.89
     - +0.61 / +0.55
   * - pfd, reset pulse (ps)
     - 100.9
     - 156.5
     - 157.6
     - 68.3
   * - pfd, start mask; releases over a period that pair the wrong edges
     - 1; 0
     - 1; 0
     - 1; 0
     - 1; 0
   * - cp_buffer, phase margin, worst over 0.35 to 0.75 V (deg)
     - 69.2
     - 72.8
     - 72.6
     - 65.2

At 50 uA the pump's current sources run
out of headroom at ss, so the offset there grows to +8.9 and +11.0 ps; the loops run near 20 uA. The first
edge after rest is far above its 0.2 ps budget at every corner (a stretch row), and the cell resized for the
drawn wiring doubled it at tt (13.87 against 7.45 ps), worst at the low end of the lock region. The
delay_cell bench's cells carry no wire estimates, since the drawn array took them out of the cell, so its
delays are shorter than the same cell's in the drawn array.

.. image:: delay_cell.png

Line cell delay against vctrl at the four corners, from the delay table (generated by tools/delay_table.py,
plotted by tools/plots.py), for the resized cell with no wiring. The grey lines mark the slow line's 125 ps and the fast line's 100 ps.

.. image:: dll_lock.png

Phase error of both loops after the reset release at typical, from the dll_slow and dll_fast benches of the
sign-off run of this landing (plotted by tools/plots.py).

Power
-----

Each block's idle current at typical, from a transient with every block on its own supply source and the
channel's real loads and edges (`make power`, power bench runs at tt, schematic array, each named below
the table). A copy of the replica bias on the same control voltage separates the bias current from
the rest of each loop. The idle window is 16 reference cycles after both loops have settled, and the hit
energy is that of one hit.

.. list-table::
   :header-rows: 1

   * - Block
     - Idle current (uA)
     - Idle power (mW)
     - Budget (mW)
     - Energy of one hit (pJ)
   * - clock buffer
     - 207.3
     - 0.249
     - 0.35 with the synchroniser
     - 0.10
   * - synchroniser
     - 28.2
     - 0.034
     -
     - 1.92
   * - slow replica chain with its taps
     - 435.5
     - 0.523
     - 0.8 for both chains
     - 0.0
   * - fast replica chain with its taps
     - 388.9
     - 0.467
     -
     - 0.0
   * - slow replica bias
     - 405.0
     - 0.486
     - 1.2 for both biases
     - 0.0
   * - fast replica bias
     - 472.9
     - 0.567
     -
     - 0.0
   * - slow PFD, pump and pump buffer
     - 392.5
     - 0.471
     - 0.15 for both loops
     - -0.09
   * - fast PFD, pump and pump buffer
     - 396.6
     - 0.476
     -
     - -0.07
   * - sequencer
     - 0.006
     - 0.000
     - 0.2 with the lines at 10 MHz
     - 0.79
   * - lines and arbiters
     - 1.8
     - 0.002
     -
     - 9.46
   * - channel
     -
     - 3.32
     - 2.7
     - 12.1

The two PFD, pump and pump buffer rows are from a power bench run at tt after the pump buffers' tails were
halved (0.99 mW for both before); the other rows are from the run before (a power bench run on the shortened STOP path gave the same clock buffer and synchroniser currents). At a
10 MHz hit rate the channel deck of the clean-clone sign-off run of the landing before gave 3.38 mW at tt on
the schematic array, against 3 mW. The
replica biases stay within their budget and cannot shrink (design review C1). The pumps, PFDs and pump
buffers draw 0.95 mW against 0.15 mW, and the replica chains 0.99 mW against 0.8 mW, so those are where the
next cut must come from. These figures are for the schematic array with the first cell sizes and no wire
loads. With the drawn array and the cells resized for it, the channel deck of this landing's sign-off run
gives 5.27 mW at tt (4.99 mW idle); the power bench has not been run on it.

Array layout
------------

The array is drawn by tools/array_layout.py (`make layout`) as one column 115.78 um wide and 967.82 um
tall, 112,059 um2 (the script and signoff's bounding box of the GDS agree). From the bottom it holds 12
replica rows, a supply entry, the head tile, 48 tiles, the tail tile and a second supply entry for the line
straps. Each row holds, from left to right, the two slow tap buffers, the slow cell, the fast tap buffer,
the fast cell and the arbiter's core (or its load in the replica and end rows), with vertical gates, and
each leaf is drawn once and stepped. The delay cell is drawn in six columns, each PMOS over its NMOS and
each starver beside its switch. The tap buffers drive the runs across the row, so a line cell's slow p,
slow n, fast p and fast n outputs carry 10.1, 9.7, 9.6 and 7.0 fF of wiring, and the replica cells the same
within 0.2 fF (Magic's extraction, tile 20 against replica cell 4). Most of it is the chain of one row
pitch to the next cell, the jog to the tap buffer and the Metal1 across the track band. In the array run of
the clean-clone sign-off run of this landing (`signoff run signoff/array.toml`) the kit's DRC deck finds nothing, LVS
matches, the idle current is 2.9, 2.4 and 3.8 uA at tt, ss_hot and ff_cold after the bias nets have
settled (array_idle bench, 24 to 26 ns), against 25 uA, and the planted fault (every row's clock tap
buffer fed from the slow line) is caught by LVS.

.. image:: array_layout.png

Strap resistances from the drawn geometry, printed by the layout script (sheet and cut resistances typed
in from the kit's typical values):

.. list-table::
   :header-rows: 1

   * - Strap
     - Layers
     - Resistance
   * - vbn_s, vbp_s, vbn_f, vbp_f, each 0.40 um x 930.8 um
     - Metal5
     - 204.8 ohm
   * - line vdd and vss, five and four in parallel between the two entries
     - TopMetal2 over TopMetal1
     - 0.134 and 0.144 ohm, 0.034 and 0.036 ohm to the worst row
   * - replica vdd and vss, five and four in parallel, fed from both ends
     - TopMetal2 over TopMetal1
     - 0.033 and 0.039 ohm
   * - supply stack of one cell; rail to the far end of a cell
     - Metal1 to TopMetal1
     - 0.789 ohm; 0.073 ohm

tools/supply_drop.py bounds the supply drop that a line cell and its replica do not share, since the
extraction is capacitance only. With 1.48 mA through the replica straps (the replica chains at typical on
the drawn array) the static drop is 0.143 mV (0.086 ps a cell) against the 0.16 mV budget. During a
conversion, with 1.64 mA a tile, the drop in the line straps at the worst row is 0.114 mV (0.069 ps); with
the stacks and rails it is 1.12 mV, which a replica cell also sees when it switches (tools/supply_drop.py in
the sign-off run of this landing).
