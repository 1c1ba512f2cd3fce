Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand arithmetic against the
kit's model files. Each finding below had a failing case, and the plan was changed to fix it. The
last column names the project's own test or run that covers the fix today.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain 8, 28.1 ps input (code 7), STOP high for 200 ps. The falling STOP re-arbitrates
       mutexes 8 to 16 while ARM is high and OUT_STOP moves to tap 16 (480 ps for 210 ps).
     - serious
     - Selects are held once set and cleared only by ARM. The OR tree passes the earliest
       selected tap. STOP is high for at least 0.5 ns (1.5 ns since finding 15).
     - transfer pulse train (0.5 ns STOP at code 7, STOP falling first) in the CI sign-off run,
       every corner; tests transfer-train-handover and transfer-train-reset
   * - 2
     - The ideal code floor(input / step) is -6 at -20 ps and 32 at twice the range, and a missing
       STOP has no input, so a correct circuit failed the function row.
     - serious
     - Ideal code clamped to 0 and 16, a missing STOP reads 16 and is ordered last. The code is
       the nearest gain-line tap of the same event.
     - tests ideal-negative, ideal-twice-range, ideal-no-stop and transfer-review-cases
   * - 3
     - A 20 ps START edge against a 60 ps STOP edge skews the input buffers by 7.5 to 16 ps, so
       zero input reads code 2 to 4.
     - serious
     - START and STOP edges equal within 2 ps, as a port rule. The sensitivity is measured
       once and given in the datasheet.
     - port rule in the datasheet; the recorded run with 30 ps and 50 ps edges has not been
       made yet
   * - 4
     - A 1 ps fixed maximum step over 1 us of power bench takes 7 to 10 hours.
     - serious
     - Step set by truncation error, checked once at half the step. Power from the energy of an
       event plus the static power of a quiet tail. Transfer events run from rest.
     - CI run times in the README; step-halving records of the block benches in the design
       notes (the whole-circuit benches have none yet)
   * - 5
     - A switch in series with the unit load is only 55 to 78% charged at the crossing at
       ss_cold. The gain is about 9.7 there and 7.0 to 7.7 at ff_hot.
     - serious
     - Bottom-plate switch with its source on a rail, MOS capacitors flat before the crossing,
       each unit split over both nodes of the buffer, the same capacitors on the gain line.
     - stage bench at tt, ss_cold and ff_hot (design notes); gain8, gain4 and gain_ratio rows.
       The gain still moves over corners by more than the 5% target, so the stretch rows are
       missed at ss_cold and ff_hot
   * - 6
     - With every timing device at the matching floor the energy is 5.3 to 5.8 pJ an event,
       58 uW against 60 uW.
     - serious
     - Energy budget 4.5 pJ, matching-floor sizes only where the offset needs them.
     - power row
   * - 7
     - At range 1 with a 70 ps stage the select of code 16 settles only 130 ps before its tap,
       and at ss_cold a slow mutex decision lands select 15 after its tap.
     - serious
     - Stage delay at most 60 ps. The fixed delay is built from the vernier buffer so that it
       tracks, sized for range 1 at ss_cold with the mutex allowance.
     - mutex bench at three corners (design notes); the fixed delay's stage count, set from the
       931 ps decision at ss_cold (spice/gain_line.spice); transfer events at the corner's own
       transitions 1, 8 and 15, with every grant checked and a 1 ns tail, every corner
   * - 8
     - START falling first with STOP held makes mutex 1 hand over about 120 ps later. A slow ARM
       would let the select move.
     - minor
     - ARM taken straight from START's input buffer.
     - transfer pulse train (code 12, START falling 1 ns before STOP), every corner
   * - 9
     - Stacked gates skew branches by up to 17 ps in a binary pattern, and a closed
       transmission gate loads its own tap by 4 to 5 fF.
     - minor
     - Every tap buffered, every OR input given the same path, gain taken from OUT_STOP -
       OUT_START.
     - gain rows; the level errors printed by the transfer bench
   * - 10
     - The offset sub-budget of the paths to mutex 1 was 1.5 ps against 1.4 ps computed, because
       the sigma of L does not shrink with area.
     - minor
     - L about 0.2 um in the timing path, budget recomputed to 1.7 to 1.95 ps.
     - offset row (30 samples)

Second review
-------------

These cases were found by reading the plan again. Each was run as a short simulation where the
circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A single-ended fixed delay launches the second gain-line rail one inverter late, so taps
       0, 1, 2 rise at about 0, 50 and 60 ps. The code is still the nearest tap, so reversals,
       code_error and the gain miss the uneven or even reversed output steps.
     - serious
     - A matched complementary splitter launches both rails. Reversals are also counted on the
       measured OUT_STOP - OUT_START, and dnl_steps includes each output step's deviation from
       the mean output step.
     - gain_stage bench (first tap intervals, design notes); test reversals-interval; level
       errors of the transfer bench, whose references take the first step from the mean
       unselected tap interval (test transfer-level-first-step). The tests linearity-dnl-taps and
       linearity-dnl-taps-first fail since finding 34 took the step from tap 0 out of dnl_steps,
       and stay in as listed misses
   * - 12
     - The mutex NANDs load the lines, so the leading line is slowed at every stage where it
       leads. Transitions taken from the 0 and full-range events average this away and a 1.93
       ratio reads 2.00.
     - serious
     - Each tap is buffered into its mutex, so the latch never loads the line. Transition k is
       taken only from events within one step of it, and the bench fails when their spread is
       over 0.1 ps.
     - linearity bench (fails above 0.1 ps of spread), transfer prints the spread; tests
       transitions-spread-orders, transitions-far-event and linearity-spread-fails
   * - 13
     - STOP rising 490 ps before START and falling 10 ps after it leaves select 0 a window of a
       few tens of ps. If select 0 is missed, the hand-overs move OUT_STOP up to 480 ps late.
     - serious
     - STOP must stay high for 0.5 ns after the later of the two rising edges (port rule, 1.5 ns
       since finding 15). The limiting case, an early STOP falling at the hold limit after START
       rises, is in the pulse train.
     - transfer pulse train (early STOP falling at the hold limit after START rises), every
       corner; test transfer-train-code

Review of the first cut
-----------------------

The first cut, every block as transistors and the whole amplifier through sign-off, was read
against its netlists, decks, scripts, tests, design notes and the records of one clean-clone CI
run. Nothing was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The gain stage slows 53% at ss_cold while the MOS unit-load step slows 28%, so gain 8
       reads 9.63 at ss_cold and 7.12 at ff_hot.
     - serious
     - A tracking study on the stage and gain-stage benches at the locked and crossed corners,
       target 5%.
     - stage and gain-stage benches at the locked and crossed corners (``make crossings``, design notes: worst 8.5%, the 5% target missed); gain8 and gain4 rows in CI
   * - 15
     - Gain 8, ss_cold, code 5 with a 0.5 ns STOP: mutex 6 is 0.6 ps from a tie and resolves
       towards START when STOP falls first, and the output is 5.4 ps short.
     - serious
     - STOP stays high for 1.5 ns after the later rising edge, set from the slowest decision at
       ss_cold (931 ps for 0.05 ps) and the select time. Nothing is added in the rising-edge
       path.
     - transfer pulse train: a near tie at mutex 1 with STOP falling exactly at the hold limit, every corner and both gains; tests transfer-train-hold, transfer-train-hold-tie and transfer-tie-train-missed
   * - 16
     - The transition events sit at 1, 8 and 15 nominal steps, which at ss_cold is 11.8 real
       steps for code 15 and at ff_hot lies beyond the range.
     - serious
     - Events at the corner's own transitions, found in the same run.
     - transfer bench places transitions 1, 8 and 15 from the events of the same run and fails above 0.05 ps from a tie (tie_ps); tests transfer-tie-* and transfer-gain-slow-corner, transfer-gain-fast-corner
   * - 17
     - 1.25 times the range is inside the range at ss_cold, so a correct code 15 counted as a
       bad event.
     - serious
     - The beyond-range event lies at twice the range.
     - transfer bench puts the event at twice the range and fails if START does not lead at mutex 16 there; tests transfer-rule-beyond and transfer-beyond-inside
   * - 18
     - Two events at the same input that differ by 5.4 ps count as a reversal in one order and
       pass in the other.
     - serious
     - Two events at the same input whose intervals differ by more than 1 ps are a bad event,
       whichever comes first.
     - tests of same-input pairs in both orders (same-input-orders, ``transfer-same-input-*``)
   * - 19
     - A branch 14 ps slow still gives the nearest code and passes every row, and a selected
       transmission gate slows its tap by 10 to 13 ps.
     - serious
     - level_error_ps for every event, held under 1 ps by a goal, and a tap stage that
       selection moves by under 3 ps.
     - level_error_ps in every transfer run and the goal of 1 ps in signoff/time_amplifier.toml (missed at tt, pending); the tap stage is not changed yet
   * - 20
     - 0.17 fF more on every start-line node alone moves the gain ratio from 2.00 to 1.94, and
       EN and ENB run only along the start line.
     - serious
     - Mirrored halves, dummy twins of every wire along one line, a per-stage comparison of
       the extracted start and stop capacitance, and the step_ratio row on the extracted core.
     - sign-off of signoff/vernier_core.toml (step_ratio 1.975, 1.977 and 1.983 extracted);
       twin table in the design notes (within 0.014 fF)
   * - 21
     - The offset bench holds a hand copy of the front of the core, so it would stay on the
       schematic after drawing.
     - serious
     - The offset bench instantiates the drawn core.
     - offset row: benches/offset.sp instantiates the drawn core, which the sign-off extracts
       from its layout key, with the branches of the first three grants
   * - 22
     - CI took 6340 s against a hard limit of 7200 s, before the extracted core.
     - serious
     - The simulation budget: trapezoidal integration from a tolerance study, linearity events
       on the core, events that end once their edges have passed, long runs first.
     - the tolerance study and the CI time in the README
   * - 23
     - 63.3 uW against the 60 uW row.
     - serious
     - A narrower fixed delay, a smaller input buffer and smaller reset devices in the line.
     - power row; block-bench energies of the fixed delay and the skewed line buffer in the
       design notes. Met on the schematic (55.85 uW), missed on the extracted core, where it
       stands in signoff/pending with its attempts and the energy of each block
   * - 24
     - Tap 0 moves 2.1 to 2.7 ps with STOP present through the bench's 2 ohm supply, and VSS
       is ideal in every bench.
     - medium
     - VSS through 2 ohm in every bench, decoupling in the amplifier, level error under 1 ps.
     - VSS fed through 2 ohm in every bench, with RANGE, START and STOP referred to the
       amplifier's VSS (design notes, whole amplifier on the extracted core). No decoupling in
       the amplifier yet (signoff/pending, vernier_core_decoupling)
   * - 25
     - Four bad-event rules have no test that fails when the rule is removed, and a level
       written as -1 reads as low.
     - medium
     - One test per rule and a check that every level read is valid.
     - tests transfer-rule-* (one a rule, each failing when its rule is removed) and transfer-level-unread-*
   * - 26
     - The offset is 2.23 ps from 30 samples, about 13% sampling error from the 2.5 ps row.
     - medium
     - 2.0 ps on the schematic as a design target.
     - offset row; the 2.0 ps target is not reached yet, and on the extracted core the row
       itself is missed (2.729 ps, signoff/pending)
   * - 27
     - The README and datasheet claimed more than was run, and called the mutex a NAND latch.
     - minor
     - Each claim reworded to what was run, and the mutex described as built.
     - README and datasheet as committed
   * - 28
     - The whole-circuit benches had no half-step record.
     - minor
     - One half-step run of each whole-circuit bench at tt.
     - the tolerance study (one whole-circuit event, trtol 0.5 against 0.25 and a forced-step reference, three corners); no whole bench has been run at half step

Review of the revised plan
--------------------------

The plan revised after the review of the first cut was read once more, by hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Above a fall 1.9 times slower than the rise, tap 0 is still high at the next ARM with
       4 ns of low time, and OUT_STOP rises about 2 ns early.
     - serious
     - A skewed buffer only as the line's own cell, the fixed delay kept balanced, and a pulse
       train at exactly 4 ns low.
     - line_buffer is its own cell (fall 1.39 times the rise), the fixed delay keeps delay_buffer and fixed_buffer; the transfer pulse train runs at exactly 4 ns low and prints reset_margin_ns
   * - 30
     - About 600 core-minutes remain with every event class kept, and the extracted core adds
       20 to 30%.
     - serious
     - Budget under 60 minutes with the extracted core; a tolerance study of reltol, trtol and
       the method together; the extraction slow-down measured; offset runs that end at the
       decision.
     - tolerance study and extraction slow-down in the design notes; CI time in the README
   * - 31
     - A gain-stage slip moves the model and the transistors alike, so only the long transfer
       runs see it.
     - serious
     - A drawn-cell slip planted in both the schematic and the layout script, caught on the
       short core bench.
     - rows 58 and 59; the model bench that is to catch the first is not built yet
   * - 32
     - A branch 0.4 fF heavier makes the output 1.0 ps long, but the tap interval of the same
       event is late too, so the level error cannot see it.
     - serious
     - Level references from taps that are unselected in the same run (the missing-STOP event,
       and the code-0 event for tap 16), and a wire estimate for each branch output.
     - level references from the missing-STOP and code-0 events of the same run (transfer post, tests transfer-level-selection, transfer-level-branch, transfer-level-code16); no per-branch wire estimate yet
   * - 33
     - At L = 0.2 um the stage is 108 to 136 ps, and a capture gate on each input would add
       0.6 ps of offset in quadrature.
     - serious
     - Offset budget at L = 0.13 um, 2.2 ps extracted, and no STOP hold in the rising-edge
       path.
     - offset row; the STOP hold is a port rule (finding 15)
   * - 34
     - The full event's first and last tap intervals (19.85 and 39.63 ps, tap 0 and tap 16
       selected) make the whole 0.34 step of dnl_steps.
     - serious
     - Output steps and level references only between taps of equal selection load.
     - linearity post takes output steps between unselected taps only; tests linearity-dnl-unselected-early, linearity-dnl-unselected-late and ``unselected-steps-*``. The older tests linearity-dnl-taps and linearity-dnl-taps-first, written for the DNL over all 16 tap steps, now fail and stay in as listed misses

Found on the extracted core
---------------------------

This finding came from simulations of the extracted core, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - With each mutex drawn after its stage's loads, the stage output coupled 0.35 fF to the
       filter output and 0.22 fF to the latch node, which swing only on the winning side. In
       the linearity events at tt the transition estimates of neighbouring events disagreed by
       up to 0.224 ps, and the code widths grew from 3.99 to 4.22 ps along the line.
     - serious
     - The mutex is drawn under its stage's input, which has settled before it decides, and
       its tap reaches the output on a track of its own.
     - not yet: on the redrawn core, with the linearity core deck at trtol 0.25, the spread is
       0.074 ps at tt but 0.159 ps at ss_cold (0.113 ps at trtol 0.1), over the linearity
       bench's 0.1 ps rule, so the gain_ratio and dnl rows stand in signoff/pending. Coupling
       figures and runs in the design notes

Review of the first drawn core
------------------------------

The landing with every bench on the extracted first drawing was read against its netlists,
layout script, decks, scripts and notes, by hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The line nodes run about 23 um of metal3 over the next mutex: 10.9 fF on a stage output
       and 6.5 fF on an inner node, a 71 ps stage, 4.39 pJ in the core, and arbiter coupling
       that spreads the transition estimates by 0.159 ps at ss_cold.
     - serious
     - Second floorplan: lines mirrored about a shielded arbiter row, line buffers drawn as
       standard cells, plate switches in outer rows, budgets per line node.
     - ``make core_caps`` (every budget printed and checked, tests ``core-caps-*``), the core bench
       in signoff/vernier_core.toml (stage 50.07 ps at tt); the linearity rows on the new
       drawing in the CI run
   * - 37
     - The gain line, fixed delay and selector carry no wire estimates, so the gain stage reads
       about 34.5 ps with 2.5 fF on its rails.
     - serious
     - Wire estimates on every net of those blocks from a stated floorplan, gain stage
       re-centred.
     - wire estimates in spice/gain_line.spice, spice/selector.spice and
       spice/time_amplifier.spice (design notes, energy and wire estimates); gain-stage bench at
       three corners; gain rows in CI
   * - 38
     - The fixed delay (0.6 pJ), the 3 um mutex latches and the unfooted OR gates spend energy
       that no figure needs, and the OR precharge fights the selected tap after ARM falls.
     - serious
     - A few long-channel fixed-delay stages, footed OR gates, an energy table by block.
     - ``make energy`` (energy by block, before and after, design notes); power row, 59.15 uW
       on the second drawing (clean-clone CI run of commit e724625), met, the 50 uW target
       missed. The mutex keeps its width (finding 49)
   * - 39
     - The offset rose from 2.13 to 2.73 ps on the extracted core with no known cause, and the
       pending reason blamed the per-finger mismatch draws, which can only lower it.
     - serious
     - Offset runs with mismatch in one group at a time, then size the group that dominates.
     - offset row: 1.55 ps sigma of 30 samples on the second drawing (clean-clone CI run of
       commit e724625), met. ``make offset_split`` (one group at a time, 30 seeds each) is
       built and was smoke-run on two seeds a group; its full run, which would name the
       dominant group, has not been made
   * - 40
     - A mutex 8 with a 3 ps decision offset moves no printed figure, while codes 7 and 8 are
       0.75 and 6.75 ps wide.
     - serious
     - In every event each mutex's grant must agree with its own transition estimate wherever
       the input lies more than half a step from it.
     - staircase::grant_faults in both benches, every grant of every event saved; tests grants-*, linearity-grants-* and transfer-grant-* (each failed with the rule removed)
   * - 41
     - At ss_cold transition 15 is estimated from events four stages away.
     - serious
     - Each transition bracketed at the run's own estimate.
     - one full event places the 16 transitions, one event in the middle of each code brackets them; tests transitions-half-step(-below), transitions-neighbours(-below), transitions-far-corner, transitions-missing
   * - 42
     - The transfer and linearity gain ratios differ by 1.5% at ff_hot, and only one bench
       gates its spread.
     - serious
     - One estimator and one 0.1 ps rule in both benches, the difference explained.
     - partly: both benches call staircase::transitions (test transitions-rule); the linearity bench gates the 0.1 ps rule (test linearity-spread-fails), the transfer bench prints its spread without gating it, because at trtol 0.5 its events spread up to 0.31 ps and a failed run leaves every row unmeasured (test transfer-spread-printed, design notes). The 1.5% is traced to the spacing of the old estimators' events, not split by measurement
   * - 43
     - A mutex that grants both sides reads as STOP winning and moves the offset bisection.
     - serious
     - Both grants high is a bad event.
     - both grants high is a bad event and stops every offset search; tests grants-both, transfer-grant-both, linearity-grants-full, offset-both-grants, linearity-search-both, transfer-search-both
   * - 44
     - Events stop at the first needed edge, so a select that drops or a late decision passes.
     - serious
     - Transition events run 1 ns past their last needed edge and read there.
     - transition events run 1 ns past their last needed edge, and a shorter event fails the run; tests tail-short, tail-later-edge, tail-needed-taps, linearity-tail, transfer-tail-short, transfer-tail-level(-start)
   * - 45
     - Three of five seeds on the schematic had a DNL over 0.5 step, with the mutex offsets not
       separated from the line delays.
     - serious
     - Split the code-width sigma into its causes, size the event devices and the mutex tap
       for matching, target 0.7 ps at range 0.
     - not yet: ``make mismatch`` has not been run on the second drawing
   * - 46
     - Comments and claims that no longer held (fixed buffer count, mutex tap, delay buffer
       fingers, input buffer RC, the transfer deck's step at ss_cold, review rows 5 and 7, the
       datasheet's START high time, the run named for the 0.159 ps spread).
     - medium
     - Each reworded to what was run.
     - the reworded cell comments, deck comment, review rows and datasheet (read against this
       list; no test)
   * - 47
     - A listed test miss passes on any failure, and step_ratio passes two negative steps.
     - medium
     - A listed miss must fail in its recorded way, step_ratio needs both steps positive.
     - tests/listed.tcl holds each listed miss to its recorded result (tests listed-recorded, listed-other-result, listed-error, listed-passes); the core deck prints step_ratio only for two positive steps (tests core-ratio-swapped, core-ratio-one-negative, run on a stub core)
   * - 48
     - ARM is the LAUNCH node and drives about 80 fF, and the plate switch is twice what the 3%
       rule needs.
     - minor
     - Both checked against the energy budget.
     - plate switches sized by the 3% rule at ss_cold (PMOS 4.0 to 1.2 um; NMOS kept at 1.6 um,
       half of it gives 5.6%), design notes; ARM now carries its 19 fF wire estimate

Review of the second revision of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - Half the latch width gives sqrt(2) more offset, a code-width sigma of at least 1.35 ps,
       and a 1.1 to 1.25 ns decision of a 0.05 ps tie at ss_cold.
     - serious
     - The mutex sized from the mismatch runs and its resolution, the fixed delay from the
       measured resolution.
     - the mutex keeps its width; the fixed delay count is set from the 931 ps decision at
       ss_cold (spice/gain_line.spice); the mismatch runs that would size the mutex are not run
   * - 50
     - A grant check at 0.1 ps either side of the estimate fails a correct circuit whose flip
       lies 0.12 ps off.
     - serious
     - The grant check applies only more than half a step from the estimate.
     - the grant check uses half the nominal step (staircase::grant_faults; tests grants-late, grants-early)
   * - 51
     - Two dedicated bracketing events for each of 32 transitions add about 110 CPU-minutes.
     - serious
     - Neighbouring events that the next transition shares bracket each transition.
     - 17 events a range share the brackets (36 core events a linearity run against 34, 24 transfer events against 23); run times in the README
   * - 52
     - The blocks add up to about 5.5 pJ against the 5.0 pJ budget.
     - serious
     - Gain line budgeted at 1.8 pJ, the last 0.5 pJ from the plate switches and tap-buffer
       dummies.
     - ``make energy`` table (design notes); power row, 59.15 uW (met, 50 uW target missed)
   * - 53
     - Twins within 0.05 fF cost 0.9% of the gain ratio.
     - serious
     - Twins within 0.01 fF.
     - ``make core_caps`` (worst twin difference 0.001 fF, checked against 0.01 fF)

Mismatch on the first drawn core
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - Over ten seeds the first drawing gave a DNL of 0.54 to 1.01 step, a gain ratio of 1.79
       to 2.10 and a gain at range 0 of 6.35 to 9.00, from a code-width sigma of 1.46 ps.
     - serious
     - Shorter stage, event devices and mutex tap sized for matching, code-width sigma held to
       1.0 ps (target 0.7 ps), the calibration stated in the datasheet.
     - not yet: ``make mismatch`` has not been run on the second drawing, and the event devices
       are not resized

Found on the second drawing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - The transfer event on transition 15 at ss_cold and gain 4 ended 0.077 ps from its tie
       after two corrections, and the post stopped, so three rows had no figure at ss_cold.
     - serious
     - Transition events placed between the code centres that bracket them, up to four
       corrections, the attempt nearest its tie kept.
     - the transfer post's 0.05 ps tie rule at every corner in the CI sign-off run; design
       notes, transition events between their code centres
   * - 56
     - At ss_cold a tie within about 0.03 ps stays undecided past its tap (drawn latch, time
       constant 144 ps); OUT_STOP comes late and the event reads a higher code.
     - serious
     - The fixed delay is five stages skewed into the rising edge and a balanced last stage,
       set from the decision time measured on the extracted core, about 1 ns longer at
       ss_cold than before. START stays high 6 ns, so that OUT_STOP rises before ARM falls.
     - transfer bench at ss_cold (function row) in the CI sign-off run; ``make decision``
       (benches/decision.sp, outside CI); design notes, fixed delay from the decision time at
       ss_cold
   * - 57
     - CI took 6982 s on the clean-clone run of commit e724625 and 7062 s when it landed,
       against CI's 7200 s limit. Every simulation of a run
       loaded the circuit again on ``reset`` (about 13 s) and solved its operating point from
       scratch (893 Newton iterations at tt).
     - serious
     - Sources altered in place, so each run loads the circuit once. Every event's operating
       point now starts from committed rest node sets (about 2 s against 10 s of gmin
       stepping), and the offset search stops at 0.1 ps.
     - run times in the README from the clean-clone CI run; design notes, cost of one run on
       the second drawing
   * - 58
     - Set B of stage 2 strapped on, its switch gates on the on rails in the schematic and the
       layout script alike. LVS still matches, and stage 2 of the start line carries set B at
       range 0 too. At tt the range-0 steps of stages 2 and 3 read 5.73 and 5.65 ps against
       3.8 ps, because the slower edge out of stage 2 carries part of the extra delay into
       stage 3.
     - serious
     - Planted as tests/faults/set_b_always_on.patch. The model takes one mean unit step per
       range, so the early transitions of the transistors move by close to a whole step
       against it.
     - the core bench in the faults check of signoff/vernier_core.toml (step_ratio 1.883 at
       tt, 1.877 at ss_cold, 1.888 at ff_hot); the model bench on a patched copy outside CI
       (``signoff sim ... model --corner tt``) read transition_error_steps 0.9225 against
       0.5, at transition 3 of range 0. It is not a fault of the time amplifier's
       configuration, whose faults check runs after every bench and would add a 10-minute
       model run to CI's wall time
   * - 59
     - Set B's NMOS capacitor drawn at 0.15 um in place of 0.29 um in every stage and in the
       end dummy, along both lines, with the core's set B loads in the schematic at the same
       width. LVS still matches, and the gain line keeps its own unit load.
     - serious
     - Planted as tests/faults/set_b_unit_size.patch, a fault of signoff/vernier_core.toml
       that must fail step_ratio.
     - the core bench in the faults check of signoff/vernier_core.toml; step_ratio reads
       1.661 at tt, 1.641 at ss_cold and 1.688 at ff_hot
   * - 60
     - The model's unit step as the mean of the 16 stage differences from the input buffers
       put transition 1 0.57 step from the transistors at tt, because stage 1 is fed by two
       identical buffers and its difference (1.48 ps) lacks the slower edge that each loaded
       stage hands on (3.78 ps).
     - serious
     - The step is the mean of the 15 differences from mutex 1 to mutex 16, and a skew per
       range puts transition 1 in place.
     - the model row at tt in the CI sign-off run; design notes, parameters from the model bench
   * - 61
     - With the model's line event at twice the range, its transitions lay 0.5 to 1.15 ps below
       the transistors' (0.26 step), because the arrival differences at the mutexes move with
       the distance between the two edges (0.07 to 0.86 ps along the line at tt).
     - moderate
     - The line event lies just beyond the last transition and is run again where mutex 16
       leads by less than one step or more than three.
     - the model row at tt; design notes, arrival differences depend on the input
   * - 62
     - Branches 15 and 16 reach OUT_STOP about 2.2 ps sooner than branches 0 to 8 at tt, because
       their first-level OR gate has three inputs tied low. The model's levels then lie 2.1 to
       2.3 ps below the transistors' at codes 1 and 8.
     - moderate
     - Not yet. It sets the level part of the model figure (0.077 step) and may be part of the
       level error of the transfer bench, which was not split by branch.
     - the model bench's level part at tt; the level-error goal (pending)
   * - 63
     - At every crossed corner at 1.08 V the branch bench's code-0 hand-over (STOP handed over
       about 55 ps after ARM) sets no select, as at ss_cold.
     - moderate
     - Not mended. The port rule holds STOP 1.5 ns after the later rising edge, so inputs that
       keep it should not meet the case.
     - the branch bench in ``make crossings`` (fails at seven crossings); design notes, gain
       over corners
   * - 64
     - A ``.nodeset`` written as ``{vdd}`` on a node that a later drawing renames stops ngspice
       with a syntax error, as on the copy with the planted set B fault. With numbers ngspice
       only warns.
     - moderate
     - The rest node sets are written as numbers (the tt rest voltage or 0) by make nodeset.
     - the model bench on the copy with the planted set B fault; tests/test_rest_nodeset.tcl
   * - 65
     - Gain 8 read 7.186 at ff, 1.32 V, -20 C: transition 16 at 43.6 ps, inside the 50 ps
       window.
     - serious
     - Gain stage 30.8 ps, set-A step 3.91 ps at tt; codes read against references.
     - ff_cold_hv in the CI sign-off run
   * - 66
     - A fixed delay of long-channel stages (L = 0.6 um) slows more at ss, 1.08 V and 85 C than
       at ss_cold (3.36 against 2.60 ns for five stages), and would put the code-16 output past
       the fall of ARM at that crossing.
     - serious
     - Skewed stages whose event devices are stacks of three short-channel devices, which slow
       at low supply and cold as the mutex does (2.55 against 2.39 ns for five stages).
     - the gain-stage bench at ss_hot_lv in ``make crossings`` prints LAUNCH to tap 0; no
       whole-amplifier bench runs at that crossing (design notes, fixed delay from the decision
       time at ss_cold, for the single events that did)
   * - 67
     - The sharpening buffer driven straight from a skewed stage launched the gain line's rails
       skewed: odd and even stages differed by up to 1.2 ps at tt, and the level error at tt
       rose from 2.67 to 3.42 ps (clean-clone CI run of commit f16662b).
     - moderate
     - A balanced stage, the earlier fixed-delay stage, drives the sharpening buffer, which gives
       the splitter the edge that the stages were matched with.
     - the level error at tt in the CI sign-off run; design notes, fixed delay from the decision
       time at ss_cold
   * - 68
     - The two events that bracket a transition of the linearity bench disagree by more than its
       0.1 ps rule on the second drawing: at trtol 0.25 the time step alone spread them by up to
       0.12 ps at ss_cold, and at range 1 the estimates fall by about 0.9% of the input as it
       grows, because each mutex's latch acts back on the lines through its taps while the
       later edge is about a stage delay behind, with the supply adding about a third.
     - moderate
     - The core deck runs at trtol 0.1. The latch's pull through the taps and the supply's part
       are not mended, so at ss_cold, range 1, the rule still fails (gain ratio and DNL pending
       there).
     - the linearity bench in the CI sign-off run (its 0.1 ps rule); design notes, spread of the
       transition estimates on the second drawing
