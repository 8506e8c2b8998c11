Design review
=============

The architecture was reviewed before any circuit was designed. Each finding below came with a worked
failing case, and the architecture was changed for it. No limit of the specification was eased. The
last column names the bench, figure or later part that covers the case. A later part that is not built
yet is on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - End cells of a replica chain ran about 30 % fast, since the last locked cell drove nothing and the
       first was driven by the clock buffer. The LSB read 26.8 ps and an interval of 1155 ps read 3 codes low.
     - blocks
     - A shaping cell and a load cell on each replica chain, head and tail tiles on the lines, and PFD inputs
       from the tap buffers of the shaping cell and of the last locked cell.
     - dll_slow and dll_fast benches, channel mean_lsb_ps and code_error_lsb
   * - R2
     - A hit 1 to 5 ns after ready fired a second STOP before the 500 MHz logic had read the word, so the
       timestamp mixed two hits (about 5 % of hits at a 10 MHz Poisson rate).
     - blocks
     - word_valid and ack handshake, and the sequencer re-arms only after ack has returned.
     - handshake-case deck (handshake_cases), a hit about 1.2 ns after ready; the logic's bench when the logic is built
   * - R3
     - A hit held high past the conversion set the level-sensitive latches again at each re-arm, giving a
       phantom word every 7 ns.
     - blocks
     - The hit latch is set by a rising edge while armed, and re-arm waits for hit low.
     - handshake-case deck (handshake_cases), a hit held past one re-arm must give exactly one word
   * - R4
     - A reset that began 0 to 200 ps after a reference edge left the sampler at 1, and the gate set STOP
       again with no START, about one hit in five.
     - blocks
     - Reset also clears the sampler output and the enable latch, and dominates.
     - synchroniser bench, reset_stop_without_start
   * - R5
     - A hit edge in the last 100 ps of a reset reached the START latch after release while the hit latch
       had missed it, so START ran with no STOP and the channel hung.
     - blocks
     - START is driven from the hit latch output, and the sampler samples the same path.
     - handshake-case deck (handshake_cases), hit at the reset release
   * - R6
     - The fast DLL at ss, 1.08 V and 0 C needed vctrl near 1.0 V, above the pump's ceiling, and could not lock.
     - blocks
     - A replica-bias copy four times wider than the starving NMOS, a locked vctrl window of 0.35 to 0.75 V,
       fastest delays taken at the pump's ceiling, and reset holding vctrl there.
     - delay table, dll benches (vctrl_locked_v, vctrl_ceiling_v, compliance_margin_v)
   * - R7
     - Static phase errors of 4.5 ps of opposite sign gave an LSB of 23.99 ps, a full scale short of the
       interval, and a 1.6 LSB step at the period boundary.
     - blocks
     - An LSB error budget of 0.5 ps, identical DLL controls, tap-buffered PFD inputs, and the interval
       window moved to 40 to 1060 ps.
     - dll benches phase_error_ps, channel mean_lsb_ps; the model's period-boundary step when the model is built
   * - R8
     - The line takes its mean delay from 8 and 10 replica cells, so the range end had a sigma of 47 ps
       against 45 ps of margin and one channel in six clipped its top codes.
     - costs margin
     - A cell delay sigma of 0.9 %, an accumulated sigma of 26 ps and 110 ps of margin at the top of the range.
     - the mismatch model (model_mismatch), not built yet
   * - R9
     - At a loop gain of 0.05 a DLL needed 117 to 159 cycles, so hits from cycle 100 met an unlocked line.
     - costs margin
     - Pump current that tracks the replica-bias current above an rppd floor, a loop gain of 0.15 to 0.5 a
       cycle and a lock budget of 60 cycles.
     - dll benches lock_cycles and loop_gain
   * - R10
     - Two bias-diode poles near 2 ns inside the loop left 2 to 12 degrees of phase margin at a loop gain of 0.5.
     - blocks
     - Every bias pole in the loop at least four times above the crossover, and decoupling spread along the column.
     - dll benches overshoot_ps
   * - R11
     - A 2 mV bias disturbance moved a slow cell by 1.25 ps, or 2.2 LSB at code 44.
     - costs margin
     - A budget of 0.1 ps a cell for disturbance that the replica does not share.
     - delay_cell bench slope_ps_per_mv, channel code_error_lsb
   * - R12
     - 40 x coarse - fine went negative when the Gray count was 0.
     - blocks
     - Timestamp modulo 163840, with flags for all-ones and all-zeros words.
     - the logic's bench at coarse 0 and 4095, not built yet
   * - R13
     - The channel deck was estimated at 33 CPU minutes against a 12-minute budget and the 30-minute run limit.
     - costs CI
     - A 25-minute budget for the channel deck and 35 for the model, with minutes = 60, power from idle power
       plus the energy of one hit, and the channel deck's CPU measured at the first landing.
     - the channel deck's CPU time in the README

Suggestions that were not taken: four more tiles, because the specification fixes 48 stages, so the window
and the mismatch budget moved instead; the filter node on the NMOS starving gates, because it conflicts with
R6; a holding register in place of the handshake, because the handshake cannot be overrun at any rate; hits
after cycle 200 in the channel deck, because the lock budget is 60 cycles and the DLL rows keep 200.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A valid hit at the bottom of the range can reach the first arbiter with STOP ahead of START, so the
       word is all zeros, which a logic that flags all-zeros words would discard. The head tile takes
       another 25 ps from the interval at the array's inputs.
     - costs function
     - The shortest interval at the line inputs is 54 to 70 ps over the corners (synchroniser bench), which
       leaves 4 to 20 ps at the first arbiter, inside its aperture spread. The logic must read an all-zeros
       word as code 0 and flag only an all-ones word. The logic is not built yet, and the rule stands in its
       pending row.
     - synchroniser bench interval_min_ps; the logic's bench when it is built
   * - S2
     - After rst_n the sequencer arms as soon as the lines are reset, before the DLLs have locked. A hit in
       the first tens of cycles is converted with the wrong LSB, and nothing flags the word.
     - blocks
     - Not fixed yet. The sequencer needs a hold of at least 200 reference cycles after rst_n, or a lock
       detector, before arm and ready rise. The case is on the pending list (ready-before-lock).
     - the handshake-case deck's hit at the reset release gives no word only because that hit is still high when
       arm would rise

Review of the changes after the first landing
---------------------------------------------

After the first landing the architecture changed its power, lock, static phase error, CPU and layout
budgets, and the changed plan was read again with the measured figures. Each finding below was checked
against the circuits and the measured figures before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Both replica biases cut to 0.4 mW leave 83 uA a branch and a gm near 0.6 mS against the 3 pF of 146
       starving PMOS gates on vbp_f, a pole near 0.19 Grad/s, below a loop crossover of 0.5 Grad/s. The
       other idle power measured 2.56 mW, so the channel would still draw 3.08 mW.
     - blocks
     - The biases keep the current that the pole rule needs at the highest loop gain (1.2 mW budget), and
       the cut comes from the other blocks, measured one by one in a transient.
     - power at tt (channel power_mw); the power breakdown bench (make power); dll benches overshoot_ps and
       loop_gain at every corner
   * - C2
     - stop_out is the reference delayed by five fast cells and the gate, 0.6 to 0.75 ns after the rising
       edge. A Gray count that changes on the falling edge with 0.19 to 0.39 ns of clock to output moves
       right there, so the logic captures C or C + 1, a 1 ns error.
     - blocks
     - The chip's count changes on the rising edge and is stable from 0.4 to 1.2 ns after it, and stop_out
       is kept between 0.5 and 1.1 ns after its edge at every corner.
     - channel deck stop_out_min_ns and stop_out_max_ns (rows stop_out_early and stop_out_late); the
       logic's bench with the count's real timing when the logic is built
   * - C3
     - Matched up and down drives still gave +24 to +35 ps at ss, because the steering switches break before
       they make, the tails collapse and a 156 ps pulse reaches 15 of 25 uA. The budget of 2 ps is 0.05 fC
       of the 2.3 fC that a pulse carries. Under mismatch the loops' offsets are independent, and -10.4 ps
       on the fast loop gives a period-boundary step of 17 to 67 ps against 20 ps.
     - blocks
     - Make-before-break steering pairs, the net charge a cycle budgeted with mismatch, and e_s/8 - e_f/10
       with the period-boundary step reported for each mismatch sample.
     - pump bench pump_offset_ps and reset_pulse_ps at every corner and at the crossings; dll mismatch
       rows; the mismatch model when it is built
   * - C4
     - A ready hold of 256 cycles outlasts the channel deck's hits, so no transistor run shows a word that
       the chip keeps, and moving the hits past it makes the deck 57 to 78 CPU minutes a corner.
     - costs CI
     - A hold of 128 cycles resting on a lock row of the project's own at 100 cycles; both channel decks run
       the logic itself through d_cosim, and the six hits straddle the end of the hold; the model's
       transistor run starts from the control voltages that its own loops locked to.
     - dll benches lock_cycles against 100 at every corner and sample (rows dll_slow_lock_ready,
       dll_fast_lock_ready and their mismatch rows); the logic in the channel decks and the model when they
       are built
   * - C5
     - The replica chains draw 0.83 mA through the array's one supply pair. A 4 um Metal2 strap over a
       370 um column is about 8 ohm, so the head tiles run 3.4 % fast and the LSB averages 0.4 ps short,
       20 ps at the top of the range. A capacitance-only extraction cannot show it.
     - costs margin
     - Supply straps of their own for the replica chains from the supply entry, the lines' straps on the
       thick top metals, the strap resistance printed from the drawn geometry and the unshared drop bounded
       by a calculation of the project's own.
     - the layout script's strap resistances and the supply drop calculation with its tests

The delay cells were later resized for the drawn wiring, with 1.5 times the starvers and twice the switches,
so the starving gate area on each bias net, and with it the load behind each bias pole of C1, grew by 1.5
times while the replica bias kept its branch current. The four-times rule has not been recomputed for the
resized cell. The dll benches still lock every corner within 100 cycles, but at ff_cold the lock moved from
67.6 and 69.6 to 95.6 cycles and the overshoot from 166 and 190 to 267 and 312 ps (sign-off run of that
landing), and the rule stands on the pending list (bias-poles). Holding the poles would take about 1.5
times the replica-bias current, about 1.6 mW against 1.05 mW, which the power row cannot give.

Review of the starved phase detector reset
------------------------------------------

The phase detector's reset pulse is made of gate delays, which spread 2.3 times between ss and ff against the
1.67 times that 60 to 100 ps allows. A reset starved from each loop's own vbp, so that the pulse follows the
locked cell delay, was written into the plan and read once against the specification before it was built.
The change was then built and withdrawn, because both loops locked onto the wrong edge pair (Design
failures, section "Phase detector reset"), so the findings below are carried to the next attempt and none
is covered by a row yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - Id
     - Failing case
     - Severity
     - Next attempt
     - Covered by
   * - D1
     - With no starved current below about 0.45 V at ss, both outputs stay high and only rst_n clears the
       state, so a release before vctrl reaches the ceiling can leave a loop stuck and unflagged.
     - blocks
     - A bound on the pulse that does not depend on the bias.
     - dll benches released from vctrl at 0 and 0.3 V at ss_cold, over the 8 samples
   * - D2
     - Both outputs end where one slow ramp crosses two NOR thresholds, and 10 to 20 mV between them is 1 to
       2 ps of static phase error.
     - blocks
     - Square the ramp once in a stage shared by both outputs.
     - dll phase error rows under mismatch
   * - D3
     - The starver's drain swings at a fixed reference phase, and its overlap kicks vbp by about 1 mV, which
       the fast line takes as a pattern ten stages long.
     - blocks
     - A starver on a small node of its own, or a mirror of its own with decoupling.
     - channel deck bias excursion on each bias net
   * - D4
     - Only about 60 % of the pulse follows the bias, so the four-corner fit rests on gate delays cancelling,
       with 10 ps of margin to 60 ps on the fast loop.
     - note
     - Show the pulse at the crossings and over the samples.
     - pump bench reset_pulse_ps at every corner and crossing
   * - D5
     - The pulse holds only at lock; at the ceiling it is 25 to 50 ps with runt outputs, and below the
       window it grows to 330 ps.
     - note
     - Judge lock and overshoot with the runt pulses in place.
     - dll benches lock_cycles and overshoot_ps, pfd_release
   * - D6
     - A pump bench that locks both loops at four corners costs CPU that the plan does not hold.
     - costs CI
     - Measure the overlap inside the dll benches, which lock real loops at every corner.
     - dll benches
   * - D7
     - Starver mismatch, the offset judged on one loop only, a glitch as the reset falls, and 0.06 mW of
       starver power.
     - note
     - Seeded pulse runs on both loops and the outputs' peaks after each reset.
     - dll mismatch rows, power

Review of the phase detector reset from a passive ramp
------------------------------------------------------

The third attempt at the reset pulse took the overlap as the time of an rppd ramp less a gate-delay enable, so
that the slow corners lose more of their pulse. Its plan was read once against the specification before the
change was finished. The change met 60 to 100 ps at every corner in the pump bench but was withdrawn, because
its reset cycle outlasts the lag of the delayed edge at the pump ceiling and neither loop locked at tt (Design
failures, section "Phase detector reset"). The column on the right says how far each finding was followed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - Id
     - Failing case
     - Severity
     - Outcome
   * - E1
     - The aligned passive corners (ss with wcs, ff with bcs) push the pulse apart: a resistor 10 % high at ss and 10 % low at ff would give about 107 and 57 ps, a ratio of 1.9.
     - costs CI
     - The ss corners of the limits file already carry wcs passives and ff_cold bcs; the pump bench gave 87.6 and 71.0 ps there. The six crossings were not run.
   * - E2
     - A pump current mismatch multiplies the overlap into static phase error, and the plan gives no split of the 5 ps among its causes.
     - costs CI
     - Not reached: the mismatch runs were not made before the change was withdrawn.
   * - E3
     - Any difference between the up and dn enable chains enters the static phase error one for one, longest at ss 1.08 V.
     - costs CI
     - Not reached, as E2.
   * - E4
     - The outputs are runts at ss, so pump input thresholds turn into phase error and a dead zone near zero phase is possible.
     - costs CI
     - The outputs peaked at 0.94 to 0.95 V at ss (pump bench). The sweep of small phase errors through zero was not run.
   * - E5
     - The ramp is cleared when the faster flip-flop clears, so the slower one may be left set and pair the next edge wrongly.
     - costs CI
     - Borne out in substance: the reset cycle was about 610 ps at tt, longer than the lag at the pump ceiling, and neither loop locked. The change was withdrawn for it.
   * - E6
     - After the ramp reset falls each output is held low only by its own enable, so a slow clear can let it glitch high.
     - costs CI
     - No output rose above 9 mV after the ramp reset fell, at lock, at any corner (pump bench).
   * - E7
     - The reset cycle is given at no corner, and the pairing deck's lags are not tied to the corners' ceiling lags.
     - costs CI
     - A trial pairing deck with the delayed edge 300, 450 and 690 ps behind the reference paired correctly only at 690 ps at tt and only at 300 ps at ss_cold. This is the cause of the withdrawal.
   * - E8
     - An edge that arrives while the reset is asserted is lost, so near one period of phase error the detector reports the wrong sign.
     - costs CI
     - Not run; the change was withdrawn first.
   * - E9
     - The plan does not say where the start mask acts, and an output gate with three inputs would skew up against dn.
     - note
     - The start mask acts on the flip-flops' precharge stacks alone and both output NORs had two inputs; pfd_release gave no failure at any corner.
   * - E10
     - Read literally, the enable is a one-shot, and its active levels are not named.
     - note
     - The plan's wording was corrected; the enable starts from the storage node itself.
   * - E11
     - The detector's switching current rises by about a third.
     - note
     - Measured 286 against 192 uA at tt (trial deck on its own supply, Design failures, section Power).

Review of the logic's sequences and the model's equations
---------------------------------------------------------

Before the logic and the error model were built, their sequences and equations were written out as a
detail of the plan and read once by a reviewer who had only the specification and the plan. The reviewer
worked reset in each state, back-to-back words, the ready hold, the Gray capture, the timestamp's wrap and
bubbles through the logic, and recomputed the model's equations with numbers. Each finding below was built
into the part it concerns. The last column names the test or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - Id
     - Failing case
     - Severity
     - Fix and coverage
   * - L1
     - stop_out comes 0.5 to 1.1 ns after the rising reference edge and the count is stable from 0.4 to 1.2 ns, so only 100 ps is left at each end for the capture register's setup, hold and insertion delay; a late capture takes count n + 1, a timestamp 1 ns late.
     - costs margin
     - The capture register sits at the stop_out input. The logic bench drives the count with its real timing (0.2 to 0.4 ns after the edge) and stop_out at both ends of its window; the channel decks' stop_out rows hold 0.5 to 1.1 ns.
   * - L2
     - Coarse 1 with fine 43 must give 163837, but an unsigned 18-bit difference gives 262141, and a wrap applied only at coarse 0 misses it.
     - blocks
     - A signed difference with 163840 added when it is negative. The logic bench vectors (0, 1), (1, 43), (1, 40) and (4095, 0).
   * - L3
     - Registers left out of the reset (timestamp, fine, coarse, overflow, the Gray register) stay unknown from reset to the first word, so the reset test fails.
     - blocks
     - Every register has an asynchronous reset; logic_reset.
   * - L4
     - A 48-bit ones count, Gray to binary and an 18-bit subtract with the wrap in one 2 ns cycle do not close at the slow corner with a 5 % derate.
     - blocks
     - The word and the count are registered at the read, and the encode takes two more clocks; flow_setup_slow.
   * - L5
     - Hit to word_valid (6.6 ns), two synchroniser flops each way and the ack register make the re-arm 15 to 19 ns, past the plan's 16 ns dead time, so hits 16 ns apart would find the channel unarmed.
     - costs CI
     - The channel decks space their hits beyond the re-arm time measured with the real logic; function and the decks' word counts.
   * - M1
     - A cell moves about 1 ps per mV of vctrl while a static phase error of 2 ps is 0.25 mV, so an array deck held 1 mV off shifts the code at stage 40 by 1.6 LSB.
     - blocks
     - Each line's stage delays are scaled by one period plus the loop's static phase error over that line's replica chain delay in the same array deck; model_agreement.
   * - M2
     - An interval below the first transition point has no pair of points to interpolate between, so the period-boundary step is undefined there.
     - blocks
     - Below the first point the code is extrapolated with the first stage's LSB; a unit test of the model.
   * - M3
     - If the interval is taken at the line inputs while the stage delays start at the head tile's taps, every model code is one high.
     - costs margin
     - The interval is taken at the same points in the array deck and the six-hit run; model_agreement.
   * - M4
     - A few conversions bracket one aperture offset only within about 25 ps, and a single offset leaves the arbiters' own mismatch out of the INL.
     - costs margin
     - The effective offset comes from the array deck's own decisions; the mismatch model says how it treats arbiter mismatch (doc/model.rst).
   * - M5
     - With the budget's inputs the rms over codes 1 to 48 is 8.74 ps where code 44 gives 9.40 ps, so an rms would pass a design that misses the budget at the top codes.
     - costs margin
     - precision_ps is the worst over codes 1 to 44 of the bin's quantisation and the jitter accumulated to it; precision.
   * - M6
     - Noise integrated at a forced switching point depends on an output resistance that the cross-coupled pair can cancel, and control ripple reaches every cell at once.
     - costs margin
     - Cell jitter from the starving device's noise current, the cell delay and its current; the ripple term grows with the code.
   * - M7
     - Under mismatch the replica means give an LSB σ of about 0.5 ps, a step σ of 20 ps, while e_s/8 − e_f/10 shows only the static phase errors' part.
     - costs margin
     - The mismatch model prints the fitted LSB error beside e_s/8 − e_f/10 and the step for each sample.

The reviewer also noted that the plan's sentence "the fine code is positive for every hit" conflicts with an
all-zeros word read as code 0; code 0 stays valid, because the bottom of the range can reach the first
arbiter with STOP level with START.
