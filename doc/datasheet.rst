badtick datasheet
=================

badtick converts the time from a discriminator hit to the next usable 1 GHz reference edge into a
48-bit thermometer word with a 25 ps LSB. The slow line (125 ps cells) carries START and the fast line
(100 ps cells) carries STOP. Each line takes its cell delay from its own delay-locked loop, whose replica
cells lock to one reference period, so the LSB needs no trim at any corner.

Every figure below comes from the schematic and names the run that made it. The array is drawn (see
Array layout below), but the channel decks simulate its schematic, whose cells carry no wire estimates,
because the drawn wiring loads the line cells far beyond their sizing. "Sign-off run" is `signoff run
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

Channel
-------

The channel deck resets the channel, lets both loops lock and fires six hits from reference cycle 90, once
both loops have locked at the slowest corner, 22 ns apart, beyond the slowest corner's dead time. Each hit
leads a reference source edge by the synchroniser's decision boundary plus 30 to 970 ps, so that the six
intervals span the window at every corner; the boundary is taken from the synchroniser bench and the clock
buffer's delay for each supply. ref_clk, hit and rst_n come through source resistors with 40 ps edges, and
a two-flop synchroniser of kit standard cells at 500 MHz returns ack. The code error is the largest residual
of a straight-line fit of code against the interval at the array's inputs, mean LSB is the inverse slope of
that fit, and a hit that gives no word or two words counts as a full-scale error (48). Power is the idle
power over the 15 ns before the first hit plus 10 MHz times the mean energy of the first five hits, each
taken up to the next hit. stop_out is timed from the rising reference edge whose gate clock passed STOP.
The bias excursion is the largest change of a bias net's one-period average while the lines run, against
the period before the hit, and the residual is what is left one period before ready rises again. Figures
from the channel decks of the clean-clone sign-off run of this landing (schematic array).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - codes of the six hits
     - 3, 10, 17, 25, 33, 40
     - 3, 12, 19, 26, 34, 1
     - 3, 12, 19, 27, 34, 1
     - 2, 10, 17, 25, 32, 39
   * - intervals at the line inputs, shortest to longest (ps)
     - 95 to 1040
     - 49 to 855
     - 47 to 852
     - 97 to 1051
   * - code error (LSB)
     - 0.57
     - 0.45
     - 0.29
     - 0.41
   * - mean LSB (ps)
     - 25.11
     - 24.56
     - 24.26
     - 25.61
   * - hit to word_valid with the lines reset, worst hit (ns)
     - 8.45
     - 9.17
     - 9.19
     - 7.87
   * - hit to ready again, worst hit (ns)
     - 17.3
     - 18.1
     - 18.2
     - 16.8
   * - stop_out after its reference edge (ns)
     - 0.84 to 0.85
     - 1.007 to 1.009
     - 1.014 to 1.018
     - 0.73 to 0.75
   * - bias excursion while the lines run, worst net (mV)
     - 1.15
     - 0.74
     - 0.74
     - 6.17
   * - bias residual at re-arm, worst net (mV)
     - 1.29
     - 0.33
     - 0.42
     - 4.57
   * - idle power (mW)
     - 3.26
     - 2.85
     - 2.91
     - 4.13
   * - energy of one hit (pJ)
     - 12.4
     - 10.5
     - 11.1
     - 15.4
   * - power at a 10 MHz hit rate (mW)
     - 3.38
     - 2.95
     - 3.02
     - 4.29

At ss_hot and ss_cold the last hit, placed 970 ps past the boundary assumed for 1.08 V (316 ps before the
source edge), passes the synchroniser's boundary and takes the earlier edge, so it reads code 1; the word
is still right. stop_out is within the 0.5 to 1.1 ns of the project's own rows at every corner.
The bias excursion at every corner is far above the 0.12 mV that 0.1 ps a cell allows at typical (a
stretch row). At ff_cold the excursion and the residual are 4.6 to 6.2 mV, because the loops, which
overshoot by 166 and 190 ps after the release, are still settling when the hits start.

The power figures are for the schematic array without wire loads; with the former 1.5 fF estimates on each
cell and buffer output the power bench gave 3.93 mW at tt.

.. image:: codes.png

Codes of the six hits against their intervals at typical, from the channel deck of the clean-clone
sign-off run (plotted by tools/plots.py).

Delay-locked loops
------------------

Both loops start from reset at the pump's ceiling, the minimum-delay end, and pump down. The start mask
drops the first reference edge after the reset release, so the delayed edge of wave n is compared with
reference edge n+1. Each steering pair of the pump switches make-before-break, so its tail never collapses
and both pulses reach their full current. Figures from the dll_slow and dll_fast benches of the clean-clone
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
     - 46.7
     - 55.8
     - 59.8
     - 67.6
   * - slow static phase error (ps)
     - -0.74
     - +0.19
     - -0.97
     - -1.80
   * - slow locked vctrl (V)
     - 0.479
     - 0.540
     - 0.582
     - 0.427
   * - fast lock (cycles)
     - 48.7
     - 44.8
     - 41.8
     - 69.6
   * - fast static phase error (ps)
     - -0.37
     - +1.53
     - +0.81
     - -1.75
   * - fast locked vctrl (V)
     - 0.495
     - 0.572
     - 0.607
     - 0.439
   * - pump ceiling under reset (V)
     - 0.962
     - 0.876
     - 0.884
     - 1.049
   * - loop gain, slow / fast (per cycle)
     - 0.15 / 0.17
     - 0.25 / 0.17
     - 0.23 / 0.19
     - 0.15 / 0.12
   * - overshoot past lock, slow / fast (ps)
     - 49 / 62
     - 4 / 2
     - 3 / 1
     - 166 / 190

Both loops hold within 1.8 ps and lock within 70 cycles at every corner. At ff_cold they lock last,
because the pump's ceiling puts them furthest from their period at the release, and they overshoot by
166 and 190 ps on the way.

Under mismatch at typical (8 fixed seeds, sign-off run) the slow loop settles at +2.6, -11.6, -3.4, +0.7,
+4.0, -10.7, -4.1 and -8.9 ps and the fast loop at +3.0, -5.7, -3.5, -5.7, -1.6, +3.2, -1.1 and -1.9 ps
for samples 1 to 8. Samples 2, 6 and 8 of the slow loop and 2 and 4 of the fast loop lie outside 5 ps, so they
never lock by the 5 ps rule; the others lock in 44 to 64 cycles. The pump bench under the same seeds points
at the switch drivers (doc/failures.rst).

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
     - 7.45
     - 4.76
     - 3.25
     - 0.73
   * - delay_cell, delay slope near 125 ps (ps/mV)
     - -0.73
     - -0.50
     - -0.51
     - -0.87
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
     - 6.8
     - 2.1
     - 0.38
   * - synchroniser, decision boundary, hit before the buffered reference edge (ps)
     - 276
     - 405
     - 414
     - 205
   * - synchroniser, interval at the line inputs, shortest to longest (ps)
     - 54 to 1046
     - 46 to 1030
     - 51 to 1035
     - 63 to 1059
   * - synchroniser, path-offset spread (ps)
     - 7.6
     - 9.3
     - 7.8
     - 10.5
   * - synchroniser, stop_out after its reference edge (ps)
     - 829 to 832
     - 1001 to 1008
     - 1011 to 1018
     - 726 to 733
   * - synchroniser, resets that left STOP without START; boundary hits with two STOPs or none
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
   * - pump, up / down current at 20 uA bias (uA)
     - 27.3 / 27.2
     - 25.2 / 25.1
     - 25.0 / 24.9
     - 29.8 / 29.6
   * - pump, offset with aligned inputs at 20 / 50 uA (ps)
     - -0.64 / +1.8
     - -0.62 / +11.0
     - +1.07 / +8.9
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
edge after rest is far above its 0.2 ps budget at every corner (a stretch row); the delay_cell bench's cells
carry no wire estimates since the drawn array took them out of the cell.

.. image:: delay_cell.png

Line cell delay against vctrl at the four corners, from the delay table (generated by tools/delay_table.py,
plotted by tools/plots.py). The table was made while the cell still carried its 1.5 fF wire estimates and
has not been rebuilt since. The grey lines mark the slow line's 125 ps and the fast line's 100 ps.

.. image:: dll_lock.png

Phase error of both loops after the reset release at typical, from the dll_slow and dll_fast benches of the
clean-clone sign-off run (plotted by tools/plots.py).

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
10 MHz hit rate the channel deck of the clean-clone sign-off run gives 3.38 mW at tt, against 3 mW. The
replica biases stay within their budget and cannot shrink (design review C1). The pumps, PFDs and pump
buffers draw 0.95 mW against 0.15 mW, and the replica chains 0.99 mW against 0.8 mW, so those are where the
next cut must come from. These figures are for the schematic array without wire loads; with the former
1.5 fF estimates on each cell and buffer output the same bench gave 3.93 mW before the pump was redesigned.

Array layout
------------

The array is drawn by tools/array_layout.py (`make layout`) as one column 136.22 um wide and 979.10 um
tall, 133,378 um2 (the script and signoff's bounding box of the GDS agree). From the bottom it holds 12
replica rows, a supply entry, the head tile, 48 tiles, the tail tile and a second supply entry for the line
straps. Each row holds, from left to right, the two slow tap buffers, the slow cell, the fast tap buffer,
the fast cell and the arbiter's core (or its load in the replica and end rows), with vertical gates, and
each leaf is drawn once and stepped. The tap buffers drive the runs across the row, so a cell output
carries only its own tracks, 9.9 to 14.8 fF in a line row and within 0.2 fF of that in a replica row
(Magic's extraction, tile 10 against replica cell 4). In the array run of the clean-clone run of this
landing (`signoff run signoff/array.toml`) the kit's DRC deck finds nothing, LVS matches 3628 devices and
68 ports, the idle current stays below 25 uA, and the planted fault (every row's clock tap buffer fed from
the slow line) is caught by LVS.

.. image:: array_layout.png

Strap resistances from the drawn geometry, printed by the layout script (sheet and cut resistances typed
in from the kit's typical values):

.. list-table::
   :header-rows: 1

   * - Strap
     - Layers
     - Resistance
   * - vbn_s, vbp_s, vbn_f, vbp_f, each 0.40 um x 958 um
     - Metal5
     - 210.8 ohm
   * - line vdd and vss, six in parallel between the two entries
     - TopMetal2 over TopMetal1
     - 0.123 ohm, 0.031 ohm to the worst row
   * - replica vdd and vss, six in parallel from the entry
     - TopMetal2 over TopMetal1
     - 0.029 and 0.031 ohm
   * - supply stack of one cell; rail to the far end of a cell
     - Metal1 to TopMetal1
     - 0.671 ohm; 0.072 ohm

tools/supply_drop.py bounds the supply drop that a line cell and its replica do not share, since the
extraction is capacitance only. With 0.83 mA through the replica straps the static drop is 0.106 mV
(0.064 ps a cell) against the 0.16 mV budget. During a conversion, with 1.64 mA a tile, the drop in the line
straps at the worst row is 0.101 mV (0.061 ps); with the stacks and rails it is 1.15 mV, which a replica
cell also sees when it switches (tools/supply_drop.py in the clean-clone run of this landing).

With the tap buffers beside the cells, the extracted wiring on the slow p, slow n, fast p and fast n outputs of
a line cell is 14.8, 12.9, 13.6 and 9.9 fF, down from 20.2, 23.0, 20.9 and 10.0 fF, against the 1.5 fF that
the cells were sized with. On this array the channel deck (configs/channel_extracted.toml, extracted, every
corner) found neither loop locked at tt and the slow loop unlocked at ss, and drew 12.74 mW at tt; every
word read code 48 because of a track in the arbiter core that has since been moved, and that layout has not
been run in the channel again. The delay cells must be sized for this wiring, or drawn far smaller, before
the drawn array can replace the schematic in the channel decks.
