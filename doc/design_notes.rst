Design notes
============

Short notes on what went wrong on the way, and how it was fixed. Every figure here is from the
schematic, simulated with ``signoff sim`` at the corner named, unless a note says otherwise.

Block benches
-------------

The block benches were run with ``signoff sim`` on the committed decks, through development
configurations with the project's three corners, on 2026-12-20. All figures are from the schematic.
They decide whether the gain tracks and how long the fixed delay must be.

Vernier stage in its array (benches/stage.sp), final mutex:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Stop-line stage delay D (ps)
     - 59.65
     - 94.21
     - 42.88
   * - Unit-load step, set A (ps)
     - 3.728
     - 4.781
     - 3.079
   * - Unit-load step, sets A and B (ps)
     - 7.409
     - 9.517
     - 6.126
   * - Step ratio
     - 1.988
     - 1.991
     - 1.990

Gain stage in its line (benches/gain_stage.sp), with the first mutex and 22 fixed-delay buffers:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain-stage delay, mean of taps 2 to 14 (ps)
     - 29.96
     - 45.82
     - 21.91
   * - Tap 1 - tap 0, tap 2 - tap 1 (ps)
     - 29.43, 30.38
     - 44.32, 47.07
     - 22.11, 21.76
   * - Rail skew, worst (ps)
     - 0.82
     - 2.49
     - 0.50
   * - LAUNCH to tap 0 (ps)
     - 1223
     - 1916
     - 890
   * - Gain at range 0, gain-stage delay / step A
     - 8.04
     - 9.58
     - 7.12
   * - Gain at range 1, gain-stage delay / step AB
     - 4.04
     - 4.81
     - 3.58

The gain does not track. The step grows 28% at ss_cold while the gain stage, whose delay is
mostly its own devices and not the unit-load capacitors, grows 53%. The MOS capacitors are near
threshold at the crossing at ss_cold, so they lose capacitance there. The gain8 and gain4 rows
therefore stand in signoff/pending. Ways out are a gain stage whose delay comes mostly from the
same unit-load capacitors, or a mix of linear and MOS capacitors in the unit (linear capacitors
move the other way, +9% at ss_cold).

Mutex (benches/mutex.sp), request to grant:

.. list-table::
   :header-rows: 1

   * - Input difference
     - tt (ps)
     - ss_cold (ps)
     - ff_hot (ps)
   * - 10 ps
     - 212
     - 445
     - 133
   * - 1 ps
     - 275
     - 651
     - 168
   * - 0.05 ps
     - 363
     - 931
     - 220
   * - Decision offset
     - below 0.01 ps
     - below 0.01 ps
     - below 0.01 ps

Branch with its OR path (benches/branch.sp), first mutex:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Select set after its grant (ps)
     - 78.8
     - 115.6
     - 61.2
   * - Tap to output (ps)
     - 219.9
     - 348.2
     - 156.9
   * - Branch path minus the OUT_START copy path, code 8 (ps)
     - -0.25
     - -0.02
     - -0.30
   * - Select cleared after ARM falls (ps)
     - 116
     - 178
     - 83

The fixed delay was set from these figures to 25 buffers. At ss_cold and range 1, stage 16 of
the start line is reached about 1.8 ns after START, a near tie takes up to 0.93 ns to resolve and
the select 0.12 ns to set. Tap 16 comes about 2.9 ns after START with 22 buffers, so three more
buffers (about 0.28 ns at ss_cold) keep 150 ps of margin for a near tie at code 15.

Halving the time step was recorded once for each block bench (``trtol`` halved):

- stage: no figure moved by more than 0.045 ps.
- mutex: resolution times at 10 and 3 ps moved 0.06 to 0.09 ps, and at 1 ps and below up to
  1.5 ps. Near balance the resolution time is that sensitive to numerical error. The decision
  offset did not move.
- gain_stage: the mean stage delay moved 0.012 ps, but tap 16 - tap 0 moved 0.19 ps and LAUNCH to
  tap 0 0.47 ps, because the error accumulates over 16 and 22 stages.
- branch: the OUT_STOP fall moved 0.33 ps, the select clear 0.08 ps and the tap-to-output delay
  0.06 ps. The other figures moved less than 0.05 ps.

The whole-circuit benches (transfer, linearity, offset, power) have not had the half-step run yet.

Design failures
---------------

Crossing times off by up to 0.9 ps
    With ngspice's default truncation tolerance the stage bench placed threshold crossings up to
    0.9 ps away from a 0.1 ps maximum-step reference. The benches now set ``trtol=0.1``, so the
    step is still set by the truncation error but is small on every edge.

Latch that did not resolve at ss_cold
    A NAND stack with the cross-coupled device at the bottom did not resolve within 1.5 ns at
    ss_cold for small input differences. The request drives the bottom device now.

Unit-load step smaller at ss_cold than the stage delay suggests
    At ss_cold the MOS capacitors are near threshold at the crossing, so the step grows 29% while
    the stage delay grows 58%. A gain line whose delay follows the buffers would move the gain
    about +22% at ss_cold and -13% at ff_hot. See the gain rows below.

Stage delay at L = 0.2 um
    A two-inverter buffer with L = 0.2 um was 108 to 136 ps with its loads, against the 50 to
    60 ps budget. The timing devices use L = 0.13 um with two fingers, so the offset relies on
    width rather than length.

Dynamic select node too slow for code 0
    A precharged select node with a weak keeper and a three-high stack set 89 ps after its grant
    and missed code 0 when STOP fell just after START rose. The select is now a static set and
    hold latch with ARM at the top of the stack, and a second inverter drives the transmission
    gate's PMOS so that it does not load the latch node.

One wide dynamic NOR
    A single 17-input dynamic NOR took about 56 ps to fall, longer than one tap interval. With
    later selects also held, their taps joined the pull-down and OUT_STOP came 16 ps early. The OR
    tree is now two levels of five-input dynamic gates, and the node falls within 0.6 ps of the
    same time for every input.

Tap 0 loaded twice
    Tap 0 feeds both branch 0 and the OUT_START copy, so it was slower than the other taps. Every
    other tap now carries a branch dummy (an off transmission gate), which costs three devices
    where a whole spare branch cost fifteen.

Last gain step long at ff_hot
    With one end dummy the last gain-line step was 0.6 ps (3%) long at ff_hot. Two end dummies
    fix it.

Splitter skew
    With full-size output inverters, the first tap interval moved from -10 to +1.3 ps for 0.1 um
    of gate width. A strong cross-coupled pair between the splitter outputs holds the first step
    within -3.3% at ss_cold and +0.9% at ff_hot.

Dynamic gates floating at the operating point
    At ss_cold the operating point failed with the OR gates in evaluate and their dynamic nodes
    floating. The gain-stage bench arms them from a source that starts low.

Gain levels taken from the nominal code centres
    The transfer measurement first took level k of the staircase from the event at the nominal
    centre of code k. At a corner those events read other codes, so the fit came out near 8
    whatever the real gain was (8.05 at ff_hot, where the real gain is 7.12). Each level now
    comes from the events that read that code, and a code that no event reads takes its mean
    gain-line tap interval. Two tests with a slow and a fast corner case fail on the old code.

Short STOP at ss_cold
    Open. At ss_cold and gain 8, the pulse-train event with a 0.5 ns STOP at code 5 gave an
    output 5.4 ps shorter than the event from rest with the same input and a long STOP, and the
    transfer bench counts this as a reversal. At tt the two agree within 1 ps. When STOP falls
    first, the mutexes above the code hand their grants to START one after the other while the
    output edges are still on their way, and at ss_cold this overlaps OUT_START and OUT_STOP.
    Which path it reaches has not been found yet.

Two-inverter tap into the mutex
    The first mutex had two inverters on each request, 63 ps long, and they gave 2.1 ps of skew
    sigma at mutex 1, the largest part of the offset. One inverting tap now feeds a NOR latch
    that takes falling requests. The tap is 21 to 23 ps and its skew 0.59 ps sigma. The tap
    NMOS is the widest (1.2 um) that keeps the stop-line stage under 60 ps.

Latch at L = 0.2 um
    A longer latch made the mutex spread worse (1.82 to 2.01 ps against 1.71 ps), because the
    slower race lets more of the mismatch through. The latch stays at L = 0.13 um. A long reset
    device (0.5 um) loaded the tap and was reverted too.

Latch time constant at ss_cold
    Past about 4 um the cross-coupled devices load themselves, and the time constant at
    ss_cold levels off near 85 ps (94 ps at the chosen 3 um). A 0.05 ps input difference then
    resolves in 931 ps, which the fixed delay carries.

Kit variable from the shell
    The machine exports PDK for another kit, and ``make netlists`` picked it up. The Makefile now
    fixes the kit.

Simulation cost and time step
-----------------------------

The whole amplifier is about 1,800 PSP devices, against about 1,350 in the plan, and each time
point of the transfer bench costs about 110 ms, or about 60 us a device. A from-rest event is
about 1,100 time points at ``trtol=0.5``. We measured one event at tt (30 ps input) with four step
settings, on the design of that time (a fixed delay of 22 buffers and the first mutex):

.. list-table::
   :header-rows: 1

   * - Setting
     - OUT_STOP - OUT_START (ps)
     - Tap 0 after START starts to rise (ps)
     - CPU (s)
   * - 0.25 ps forced maximum step (reference)
     - 239.21
     - 1424.0
     - 1129
   * - ``trtol=0.1``
     - 239.34
     - 1424.5
     - 206
   * - ``trtol=0.5``
     - 239.64
     - 1425.5
     - 141
   * - ``trtol=2``
     - 240.48
     - 1428.3
     - 116

The CPU times were taken with five other simulations on the machine. The transfer, linearity and
power benches use ``trtol=0.5``. Transition estimates of neighbouring events agreed within
0.05 ps at that setting (transitions 1 to 5, tt, gain 8), so the 0.1 ps spread rule of the
linearity bench is not set by the step. The stage, mutex and offset benches use ``trtol=0.1``.
The default ``trtol=7`` placed line crossings up to 0.9 ps away from the reference.

Sign-off run time
    The first clean-clone CI run took 6340 s, against 60 minutes aimed at and 35 to 40 minutes
    in the plan. One transfer run took 65 to 77 minutes, a linearity run 52 to 56, the power run
    30 and an offset sample about 1. With eight runs at a time, the third linearity run and the
    power run started only when the first runs finished, so two long runs ran end to end. The
    Makefile now starts ten at once. The plan's estimate assumed 1,350 devices at 27 us a
    device and time point; the amplifier has about 1,800 at about 60 us.

Offset bench on the front of the core
    The offset bench at first simulated the whole core with the selector, about 8 minutes of
    CPU a sample. Only mutex 1 decides there, so the bench now carries the input buffers, the
    launch buffer, stages 1 to 3 and the grant loads of the first three branches. Two samples
    gave the same first transitions to 0.001 ps as the whole core, in 55 s a sample.
