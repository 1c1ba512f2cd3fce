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
       selected tap. STOP is high for at least 0.5 ns.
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
       The gain still moves over corners, so gain8 and gain4 stand in signoff/pending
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
     - mutex bench at three corners (design notes); transfer events at the nominal transitions
       of codes 1, 8 and 15, every corner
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
     - gain_stage bench (first tap intervals, design notes); tests reversals-interval,
       linearity-dnl-taps and linearity-dnl-taps-first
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
     - STOP must stay high for 0.5 ns after the later of the two rising edges (port rule). The
       limiting case, an early STOP falling 0.5 ns after START rises, is in the pulse train.
     - transfer pulse train (early STOP falling 0.5 ns after START rises), every corner; test
       transfer-train-code
