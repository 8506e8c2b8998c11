Crossings
=========

The corners of the sign-off run pair slow devices with low supply and fast devices with high supply. The
specification's ranges also allow the crossings below, and each block's shortest bench was run once at each
of them with `make crossings` (tools/crossings.py, `signoff sim` on a configuration generated under
build/crossings with the same library, benches and rows). The figures are from the schematic, with the
design before the delay cells were resized for the drawn array's wiring, and were not taken again on the
resized cells. Rows marked missed are listed in signoff/pending, or are stretch rows;
"no figure" means that the bench gave no value there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_fast_supply
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_slow_supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical
   * - ss_passives_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32 V
     - 0 C
     - wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - ss_fast_supply
     - ff_slow_supply
     - sf
     - fs
     - ss_passives_bcs
     - ff_passives_wcs
   * - dll_slow lock (cycles)
     - 49.7
     - 60.7
     - 51.7
     - 52.7
     - 50.8
     - 60.6
   * - dll_slow phase error (ps)
     - -0.46
     - -1.35
     - -1.29
     - +0.10
     - -0.95
     - -2.12
   * - dll_slow locked vctrl (V)
     - 0.556
     - 0.382
     - 0.510
     - 0.450
     - 0.582
     - 0.427
   * - dll_fast lock (cycles)
     - 44.7
     - 61.7
     - 52.7
     - 52.7
     - 46.8
     - 60.6
   * - dll_fast phase error (ps)
     - -0.09
     - -0.89
     - -1.03
     - +0.39
     - +0.78
     - -2.03
   * - dll_fast locked vctrl (V)
     - 0.571
     - 0.401
     - 0.526
     - 0.465
     - 0.607
     - 0.439
   * - cp_buffer phase margin (deg)
     - 67.3
     - 65.6
     - 66.9
     - 67.2
     - 68.5
     - 65.6
   * - pump offset (ps), limit ±2
     - -0.18
     - -0.84
     - +1.23
     - -3.11 (missed)
     - +0.81
     - +0.61
   * - PFD reset pulse (ps), limit 60 to 100
     - 98.3
     - 100.6 (missed)
     - 99.7
     - 101.8 (missed)
     - 157.6 (missed)
     - 68.3
   * - PFD start mask; releases that pair the wrong edges
     - 1; 0
     - 1; 0
     - 1; 0
     - 1; 0
     - 1; 0
     - 1; 0
   * - synchroniser: STOP without START; two STOPs or none
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
   * - synchroniser stop_out (ps), limit 500 to 1100
     - 828 to 832
     - 818 to 822
     - 822 to 842
     - 835 to 838
     - 1012 to 1018
     - 726 to 732
   * - synchroniser interval window (ps)
     - 55 to 1048
     - 60 to 1051
     - 60 to 1043
     - 51 to 1040
     - 51 to 1035
     - 63 to 1058
   * - arbiter aperture offset (ps), stretch ±15
     - +25.3
     - -7.2
     - +6.5
     - -4.1
     - -8.3
     - +3.8
   * - arbiter time constant (ps), stretch 15
     - 29.6
     - 32.0
     - 27.1
     - 30.0
     - 106.3
     - 16.5
   * - delay cell first edge error (ps), stretch 0.2
     - 0.47
     - 0.25
     - 1.16
     - 0.34
     - 3.25
     - 0.73

Both loops lock within 62 cycles and within 2.2 ps at every crossing, inside the control window.

The pump's offset leaves its ±2 ps at fs (-3.1 ps). A later probe of the pump bench's deck at fs (tools/pump_probe.py)
gave -2.92 ps against -0.64 ps at tt, a shift that comes from the rise and fall skew of the pump's driver stages
(-1.0 ps in the first inverter, -0.8 ps from the second stage to the pair's crossing, -0.4 ps in the detector),
not from the steering tails. The PFD's reset
pulse leaves 60 to 100 ps as it does at the corners, since it is set by gate delays alone. Both are listed
in signoff/pending.

The synchroniser rows come from a later run of the synchroniser bench alone at all six crossings, with the
shortened STOP path and the bench's bias search held above 0.38 V. Every row is met. stop_out stays within
1018 ps of its edge, the latest at ss with the passives at bcs.

At ss 1.32 V 0 C the arbiter's decision boundary lies 36 to 40 ps from the bench's nominal lead, outside the
fine sweep of the first run, which therefore gave no figure. The bench now finds the boundary in a first pass of
4 ps steps and centres the fine sweep on it. Run once at that crossing, it gives an aperture offset of +25.3 ps
against the stretch of ±15 ps and a time constant of 29.6 ps. The offset is listed in signoff/pending.

The other cases have not been mended. Each stands in signoff/pending.
