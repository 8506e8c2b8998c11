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
     - locked vctrl, static phase error e (chain delay less one period, as the dll benches define it),
       control wander and ripple in the last 20 cycles
   * - ``array.sp``
     - the extracted array, both replica biases with their vctrl on the loop filter's cap_cmim at the
       locked values and an idle charge pump on each ibias, both replica chains running at 1 GHz from the
       clock buffer, START and STOP through 200 ohm with 40 ps edges, three conversions (two in
       ``model_mismatch``) 10 ns apart, each START 2 ns after the line reset ends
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
transition points are T_k = a_k + L_1 + ... + L_k and the code counts the T_k below D0. The bins are
w_k = T_k+1 - T_k. The continuous code is x(D) = k + (D - T_k)/w_k between transitions,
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
takes the offset from its own sample's array deck, which holds the offset mismatch of the 48 drawn
arbiters only through the two conversions' brackets, so the offset spread from stage to stage is not in
its INL.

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

Figures of the ``model`` bench at tt from ``signoff sim signoff/badtick.toml model --corner tt`` (model,
from decks on the extracted array, with the schematic dll controls and synchroniser). The other corners
have not been run yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - agreement_lsb (six hits, transistor codes 7, 15, 21, 29, 36, 43)
     - 1
   * - precision_ps (worst at code 2, where w_2 is 36 ps)
     - 10.91
   * - sigma_q_ps, sigma_j_ps
     - 7.50, 3.86
   * - cell jitter, slow and fast (ps)
     - 0.36, 0.29
   * - sigma_path_ps, sigma_ripple_ps
     - 2.07, 0.50
   * - inl_lsb
     - 0.46
   * - mean_lsb_ps, lsb_error_fit_ps
     - 25.61, 0.27
   * - lsb_error_ps
     - 0.35
   * - boundary_step_ps (Db = 100.7 ps)
     - 15.5
   * - range_end_ps
     - 1123.1
   * - arbiter offset a0, a1, gap
     - -106.1 ps, 0, 18.4 ps
   * - locked vctrl, slow and fast (V)
     - 0.5435, 0.5596
   * - static phase error, slow and fast (ps)
     - +3.54, +0.91

The first slow stages alternate between about 140 and 118 ps and settle after some 15 stages, so the
widest bins lie at the bottom of the range and set the precision there. The same stages depend on how
long the line has rested since its reset: with 0.6 ns of rest instead of 2 ns the first 16 slow stages
took 85 ps longer, which put the model's codes 2 to 3 below the transistor codes. The run took 24.7 CPU
minutes, against 15 budgeted.
