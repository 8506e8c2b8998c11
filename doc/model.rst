Error and noise model
=====================

The model predicts the fine code of the channel from the delays of its 48 stages, the arbiters'
effective aperture offset, the static phase errors of the two delay-locked loops and the noise of the
cells. Every input comes from ngspice decks that the bench itself runs at its corner or mismatch sample,
through the kit header and the cells' netlist that signoff hands to a command bench, so the array is
always the extracted, finger-merged drawing. The code is in ``model/`` and the benches are ``model``
(one run a corner) and ``model_mismatch`` (one run a mismatch sample).

Decks
-----

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
     - Results taken
   * - ``dll.sp``, slow and fast
     - the drawn replica chain, cut from the extracted array with its wiring capacitors (those to other
       nets go to ground), its dll_control from reset, the line's starving gates, 125 reference cycles
       (100 in ``model_mismatch``)
     - locked vctrl, static phase error e (chain delay less one period, as the dll benches define it),
       control wander and ripple in the last 20 cycles, settling cycle
   * - ``array.sp``
     - the extracted array, both replica biases with their vctrl on the loop filter's cap_cmim at the
       locked values and an idle charge pump on each ibias, both replica chains running at 1 GHz from the
       clock buffer, START and STOP through 200 ohm with 40 ps edges, three conversions (one in
       ``model_mismatch``) 11.1 ns apart, each START 2 ns after the line reset ends, the decisions sampled
       7.5 ns after START and the run ending at the last line reset
     - tap times of both lines, the replica chain delays, the arbiters' decisions
   * - ``noise.sp``
     - each replica bias at its locked vctrl, one starving NMOS and PMOS of each line on noiseless copies of
       the bias voltages, drain at mid-supply
     - starving current I, drain current noise S_i at 1 GHz, dI/dvctrl
   * - ``hits.sp``
     - the whole channel from the locked control voltages, six hits spread over the interval window at the
       channel's dead time, ack returned by two inverters from word_valid
     - interval at the line inputs and transistor code of each hit

The dll decks lock the drawn replica, not the schematic one. The schematic chain locks near 0.48 V at tt,
where the extracted line cells run about 60 % slow, because each drawn cell output carries 7 to 10 fF of
wiring. The six-hit run starts from the operating point with rst_n low, so every latch is cleared, and
releases it at once. The reset still pumps both controls up by about 12 mV at tt, so the first hit comes
at reference cycle 14.

A loop has settled once every phase error up to the end of the run lies within 1 ps of the mean of the
last 20 cycles, and the settling cycle is printed for each loop. The band is taken about the loop's own
error and not about zero, so a mismatch sample whose static phase error lies outside the lock tolerance
of the dll benches still gives its figures. A loop whose last 20 cycles are not all inside the band fails
the bench.

The locked slow line reaches stage 48 about 6.1 ns after START, so the sample at 7.5 ns still gives figures
for a line up to a fifth slower than its replica. The arbiters have no reset, and at ss_cold the operating
point leaves some of them set or at mid-rail. The array deck therefore starts every thermometer output at
0 V with ``.ic``, as a conversion with STOP first would leave it. The six-hit run keeps the channel's own
start, so its words show what the channel does after power-up.

Tap 0 is the output of the head tile's shaping cells, and the interval D0 = t_STOP - t_START is measured
there in both the array deck and the six-hit run.

Equations
---------

Stage delays d_s,k and d_f,k (k = 1 to 48) are the differences of successive tap crossings at vdd/2, averaged
over the array deck's conversions. Each line's delays are scaled by (1000 ps + e) over the same line's replica
chain delay in the array deck, so that an error of vctrl in the array deck cancels to first order while any
difference between replica and line cells stays.

With L_k = d_s,k - d_f,k, the lag of STOP behind START at stage k is D_k = D0 - (L_1 + ... + L_k).
Arbiter k reads 1 (START first) when D_k > a_k, and the code is the number of ones. Equivalently the
transition points are T_k = a_k + L_1 + ... + L_k and the code counts the T_k below D0. Because the logic
counts the ones, the code steps at the T_k in rising order whatever their stage order, so the model sorts
them before it takes bins, INL or the continuous code, and prints how many stages lie below the one
before them (transitions_out_of_order, each a bubble in the word). The bins are w_k = T_k+1 - T_k of the
sorted points. The continuous code is x(D) = k + (D - T_k)/w_k between transitions,
x(D) = 1 + (D - T_1)/L_1 below T_1, and continues with the last bin's width above T_48.

The INL is taken after an endpoint fit through (1, T_1) and (48, T_48), with Lfit = (T_48 - T_1)/47
and INL_k = (T_k - T_1 - (k - 1) Lfit)/Lfit. The figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - agreement_lsb
     - largest difference between the model's code and the transistor code over the six hits
   * - inl_lsb
     - largest absolute INL_k over all 48 codes
   * - mean_lsb_ps
     - mean of the scaled L_k
   * - lsb_error_ps
     - e_s/8 - e_f/10
   * - lsb_error_fit_ps
     - Lfit - 25 ps
   * - range_end_ps, range_margin_ps
     - T_48, and T_48 - 1090 ps (the top of the interval window with its margins)
   * - boundary_step_ps
     - (40 - (x(Db + 1000 ps) - x(Db))) x 25 ps, the timestamp step when a hit at the synchroniser's
       decision boundary is counted against the next edge
   * - precision_ps
     - worst over codes 1 to 44 of sqrt(w_k^2/12 + sigma_j(k)^2)
   * - sigma_q_ps, sigma_j_ps
     - sqrt(sum w^3 / (12 sum w)), and sigma_j at code 44

Db is the shortest interval of the six-hit run, whose first hit comes 40 ps past the decision boundary.
``model_mismatch`` has no six-hit run and takes Db = 40 ps, the bottom of the interval window.

Arbiter offset
--------------

On the drawn array the arbiters read START first for some stages past the crossing, because the core's
internal wiring slows its regeneration (design review G6). The offset is therefore taken from the array
deck's own decisions and not from the arbiter bench. Each conversion gives, at every stage, the lag D_k
and the decision, and a_k = a0 + a1 k is fitted so that it separates the ones from the zeros. The
smallest slope a1 that violates the fewest decisions is kept, and a0 is the middle of the widest gap that
it leaves, so a1 is zero unless the decisions need a stage-dependent offset. The bench prints a0, a1, the
gap and the count of decisions left wrong. Because a_k is linear in k, it moves no INL. The mismatch model
takes the offset from its own sample's single conversion, which brackets it at one stage only, so its
slope is held at zero there, and the offset spread from stage to stage is not in its INL.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an
estimate from .noise at the cells' operating point. For one starving device with noise current density
S_i and current I, a cell of delay t_d has sigma_t^2 = S_i t_d / (2 I^2). The front alternates between
an NMOS-starved and a PMOS-starved inverter, so each line's cell variance is the mean of the two. The
jitter at code k is

sigma_j(k)^2 = k (sigma_cs^2 + sigma_cf^2) + sigma_path^2 + sigma_arb^2 + (k sigma_wander)^2 + sigma_ripple^2

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - sigma_cs, sigma_cf
     - .noise of the starving devices, t_d the line's mean scaled stage delay
   * - sigma_path
     - 11 fast-biased cells (five START cells and five gate clock cells in the synchroniser, the head
       tile's fast cell) and the head tile's slow cell from .noise, plus 1.8 ps for the static gates,
       the clock buffer and the reference, which is the plan's whole path budget, so this term is
       conservative
   * - sigma_arb
     - 1 ps, the plan's budget for arbiter noise, not simulated
   * - sigma_wander
     - the rms of each control's one-period average about its trend in the dll deck's settled window,
       times the cell's delay slope t_d (dI/dvctrl)/I from the noise deck; it reaches all k cells at once
   * - sigma_ripple
     - the rms of the control's ripple about its period average, which successive cells sample 2 pi/N
       apart, so its sum over any run of cells stays within 1/(2 sin(pi/N)) of one cell's share

Poly resistors
--------------

``tools/resistor_noise.py`` checks once, outside the sign-off run, that the kit's poly resistors make
thermal noise in .noise. At tt it gave 44.03 nV/rtHz for rppd (w = 0.5 um, l = 230 um, 116.9 kohm) and
32.87 nV/rtHz for rhigh (w = 0.5 um, l = 20 um, 65.1 kohm), both within 0.1 % of 4kTR.

Results
-------

Figures of the ``model`` bench from ``signoff sim signoff/badtick.toml model --corner CORNER`` (model,
from decks on the extracted array, with the schematic dll controls and synchroniser). The ss_hot and ff_cold
corners have not been run yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - agreement_lsb
     - 1
     - 5
   * - transistor codes of the six hits
     - 7, 15, 21, 29, 36, 43
     - 24, 25, 32, 38, 45, 48
   * - model codes of the six hits
     - 7, 14, 22, 29, 36, 43
     - 19, 25, 30, 36, 42, 47
   * - precision_ps (worst code)
     - 10.29 (code 2)
     - 12.01 (code 2)
   * - sigma_q_ps, sigma_j_ps
     - 7.41, 3.86
     - 9.36, 3.09
   * - cell jitter, slow and fast (ps)
     - 0.36, 0.29
     - 0.26, 0.19
   * - inl_lsb
     - 0.39
     - 0.31
   * - mean_lsb_ps, lsb_error_fit_ps
     - 25.50, 0.16
     - 24.64, 6.90
   * - lsb_error_ps
     - 0.35
     - -0.25
   * - boundary_step_ps (Db)
     - 9.6 (100.7 ps)
     - 220.4 (92.0 ps)
   * - range_end_ps
     - 1127.6
     - 1018.0
   * - arbiter offset a0, a1, gap
     - -96.3 ps, 0, 8.2 ps
     - -524.9 ps, 7.5 ps, 1.8 ps (2 decisions wrong)
   * - locked vctrl, slow and fast (V)
     - 0.5435, 0.5596
     - 0.6857, 0.7323
   * - static phase error, slow and fast (ps)
     - +3.54, +0.91
     - +0.56, +3.19
   * - settling cycle, slow and fast
     - 57.7, 64.7
     - 60.8, 71.8
   * - ngspice CPU (minutes)
     - 27.7
     - 25.1

The first slow stages alternate between about 140 and 118 ps at tt and settle after some 15 stages, so the
widest bins lie at the bottom of the range and set the precision there. The same stages depend on how
long the line has rested since its reset: with 0.6 ns of rest instead of 2 ns the first 16 slow stages
took 85 ps longer, which put the model's codes 2 to 3 below the transistor codes.

At ss_cold the arbiters read START first far past the crossing (design review G6), and their decisions
still change after 6.4 ns. The array deck's conversions of 121, 481 and 836 ps read codes 19, 28 and 38
when sampled 6.4 ns after START, and 21, 29 and 41 when sampled at 7.5 ns. The fitted offset leaves two
decisions wrong and puts the model's codes for the deck's own conversions up to 2 from the transistor
codes, so a linear offset does not describe these arbiters. In the six-hit run the arbiters of stages 46
to 48 keep the high level that the operating point left in them through all six words, and those of
stages 42 and 43 through the first, so each transistor code but the last carries three to five ones
that no decision wrote. Without them the transistor codes would be 19, 22, 29, 35, 42 and 48. The
lsb_error_fit_ps of 6.90 ps at ss_cold is the offset's slope, which the channel shows as a longer LSB.

The CPU figures were taken with three benches running side by side on one machine, against 15 minutes
budgeted for ``model`` and 6 for ``model_mismatch``.

Mismatch
--------

Figures of ``model_mismatch`` from ``signoff sim signoff/badtick.toml model_mismatch --samples 2`` (model,
extracted array, fixed seeds at tt). Samples 3 to 8 have not been run yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - sample 1
     - sample 2
   * - inl_lsb
     - 1.03
     - 0.51
   * - mean_lsb_ps, lsb_error_fit_ps
     - 27.87, 2.54
     - 24.25, -1.06
   * - lsb_error_ps
     - 0.08
     - -0.45
   * - boundary_step_ps (Db = 40 ps)
     - 103.2
     - -49.1
   * - range_end_ps, range_margin_ps
     - 1228.9, 138.9
     - 1059.0, -31.0
   * - static phase error, slow and fast (ps)
     - +4.94, +5.43
     - -9.20, -7.02
   * - settling cycle, slow and fast
     - 60.7, 80.7
     - 57.7, 51.7
   * - ngspice CPU (minutes)
     - 6.4
     - 6.7

An earlier run of sample 2, whose stage delays were the mean of two conversions, gave 0.69 LSB of INL
against 0.51 LSB from the single conversion.

Replica fault
-------------

The planted fault ``replica_slow_taps`` taps the slow replica on its p rail only. Its lighter cells lock at
a control 24.5 mV lower than the clean chain at tt, and the line cells run slow. From
``signoff sim signoff/badtick.toml model --corner tt`` on the patched tree, lsb_error_fit_ps is +13.01 ps
(mean_lsb_ps 38.45, agreement 5 LSB), against +0.16 ps on the clean tree, so the model_lsb_fit row of
±3 ps catches it. The sign-off run aims the fault at model_lsb_fit_nominal, the same ±3 ps on the
mismatch bench run once with no mismatch drawn, which took 3.4 ngspice CPU minutes against the model
bench's 17.2 at tt in the clean-clone sign-off run of this landing. From ``signoff sim signoff/badtick.toml model_mismatch --corner tt --samples 0`` its
lsb_error_fit_ps is +6.03 ps on the patched tree and +0.85 ps on the clean tree (extracted array).
