badtick datasheet
=================

badtick converts the time from a discriminator hit to the next usable 1 GHz reference edge into a
48-bit thermometer word with a 25 ps LSB. The slow line (125 ps cells) carries START and the fast line
(100 ps cells) carries STOP. Each line takes its cell delay from its own delay-locked loop, whose replica
cells lock to one reference period, so the LSB needs no trim at any corner.

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout
yet) and names the run that made it. "Sign-off run" is `signoff run signoff/badtick.toml` of this
landing, at the corners of the limits file: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
0 C) and ff_cold (1.32 V, 0 C).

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

The channel deck resets the channel, lets both loops lock and from reference cycle 100 fires six hits,
18 ns apart, at phases from 330 to 1230 ps before a reference edge. ref_clk, hit and rst_n come through
source resistors with 40 ps edges, and a two-flop synchroniser of kit standard cells at 500 MHz returns
ack. The code error is the largest residual of a straight-line fit of code against the interval at the
array's inputs, mean LSB is the inverse slope of that fit, and a hit that gives no word or two words
counts as a full-scale error (48). Power is the idle power from 85 to 100 ns plus 10 MHz times the mean
energy of the first five hits. Figures from the channel bench of the sign-off run (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - codes of the six hits
     - 10, 18, 25, 32, 1, 6
     - 10, 17, 25, 32, none, 5
     - 10, 18, 25, none, 40, none
     - 10, 17, 25, 32, 1, 6
   * - code error (LSB)
     - 0.53
     - 48 (0.22 over the words given)
     - 48 (0.49 over the words given)
     - 0.41
   * - mean LSB (ps)
     - 25.45
     - 24.72
     - 25.05
     - 25.87
   * - hit to word_valid with the lines reset, worst hit (ns)
     - 8.10
     - 8.92
     - 9.14
     - 7.69
   * - idle power (mW)
     - 3.96
     - 3.90
     - 3.91
     - 4.85
   * - energy of one hit (pJ)
     - 12.3
     - 9.3
     - 10.6
     - 15.1
   * - power at a 10 MHz hit rate (mW)
     - 4.08
     - 3.99
     - 4.01
     - 5.00

At ss_hot and ss_cold a hit 18 ns after the previous one finds the channel still busy (its dead time
there is about 20 ns: conversion, two synchroniser cycles of the 500 MHz logic each way and the re-arm),
so it gives no word. Every word that was given lies within 0.5 LSB of the fit. The hits at 1090 and
1230 ps before an edge fall inside the synchroniser's 265 ps decision boundary at typical and take the
next edge, so at typical the six hits cover codes 1 to 32 rather than the whole range.

.. image:: codes.png

Codes of the six hits against their intervals at typical (plotted by tools/plots.py).

Delay-locked loops
------------------

Both loops start from reset at the pump's ceiling, the minimum-delay end, and pump down. The start mask
drops the first reference edge after the reset release, so the delayed edge of wave n is compared with
reference edge n+1. Figures from the dll_slow and dll_fast benches of the sign-off run (schematic, 250
cycles, each chain with its real tap loads and its bias nets loaded by a whole line's starving gates).
Lock is the cycle after which the phase error stays within 5 ps; where the static error itself lies
outside 5 ps, no lock is declared and the run's length (250) is printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - slow lock (cycles)
     - 43.7
     - not within 5 ps
     - not within 5 ps
     - not within 5 ps
   * - slow static phase error (ps)
     - -0.87
     - -13.1
     - -13.3
     - +15.2
   * - slow settled within 2 ps of its static error (cycle)
     - 51
     - 58
     - 52
     - 61
   * - slow locked vctrl (V)
     - 0.504
     - 0.590
     - 0.622
     - 0.444
   * - fast lock (cycles)
     - 45.7
     - not within 5 ps
     - not within 5 ps
     - not within 5 ps
   * - fast static phase error (ps)
     - -2.81
     - -20.0
     - -16.7
     - +12.0
   * - fast settled within 2 ps of its static error (cycle)
     - 52
     - 81
     - 62
     - 61
   * - fast locked vctrl (V)
     - 0.527
     - 0.661
     - 0.675
     - 0.460
   * - pump ceiling under reset (V)
     - 0.963
     - 0.878
     - 0.885
     - 1.049
   * - loop gain, slow / fast (per cycle)
     - 0.12 / 0.16
     - 0.11 / 0.05
     - 0.13 / 0.07
     - 0.17 / 0.16
   * - overshoot past lock, slow / fast (ps)
     - 60 / 44
     - 0 / 0
     - 0 / 0
     - 295 / 273

The static phase error at ss and ff comes from the charge pump, whose net charge with aligned inputs
corresponds to -11.8 to +30.8 ps at 20 uA (pump bench). The two loops' errors largely cancel in the LSB
(e_s/8 - e_f/10 is +0.36 ps at ss_hot), but each loop misses the specification's 5 ps. Under mismatch at
typical (8 fixed seeds) the slow loop stays within 5 ps and the fast loop has 5 samples outside, the worst
at -10.4 ps.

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
     - 0.29
     - 1.44
     - 0.57
     - 0.46
   * - delay_cell, delay slope near 125 ps (ps/mV)
     - -0.86
     - -0.33
     - -0.64
     - -1.04
   * - arbiter, aperture offset (ps)
     - -1.1
     - -12.0
     - -12.5
     - +2.8
   * - arbiter, resolution time constant (ps)
     - 35.0
     - 74.6
     - 114.2
     - 17.6
   * - arbiter, clock to q with data 50 ps ahead (ps)
     - 293
     - 487
     - 506
     - 193
   * - arbiter, kickback on the line rail (mV)
     - 0.39
     - 6.8
     - 2.1
     - 0.34
   * - synchroniser, decision boundary, hit before the reference edge (ps)
     - 265
     - 387
     - 397
     - 201
   * - synchroniser, interval at the line inputs, shortest to longest (ps)
     - 54 to 1045
     - 65 to 1031
     - 70 to 1036
     - 65 to 1061
   * - synchroniser, path-offset spread (ps)
     - 8.4
     - 8.5
     - 8.6
     - 8.8
   * - synchroniser, resets that left STOP without START; boundary hits with two STOPs or none
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
   * - pump, up / down current at 20 uA bias (uA)
     - 27.1 / 26.9
     - 25.0 / 24.9
     - 24.7 / 24.6
     - 29.7 / 29.4
   * - pump, offset with aligned inputs at 20 / 50 uA (ps)
     - +7.5 / +19.9
     - +30.8 / +35.1
     - +24.0 / +35.2
     - -11.8 / -7.4
   * - pfd, reset pulse (ps)
     - 101
     - 156
     - 157
     - 68
   * - pfd, releases over a period that pair the wrong edges
     - 0
     - 0
     - 0
     - 0
   * - cp_buffer, phase margin, worst over 0.35 to 0.75 V (deg)
     - 67.1
     - 71.2
     - 70.0
     - 62.9

.. image:: delay_cell.png

Line cell delay against vctrl at the four corners, from the delay table (generated by tools/delay_table.py,
plotted by tools/plots.py). The grey lines mark the slow line's 125 ps and the fast line's 100 ps.

.. image:: dll_lock.png

Phase error of both loops after the reset release at typical, from the dll_slow and dll_fast benches of the
sign-off run (plotted by tools/plots.py).
