Residue time amplifier, datasheet
==================================

The amplifier multiplies the interval between a START and a STOP edge by 8 (RANGE = 0) or 4
(RANGE = 1) and returns it as the interval between OUT_START and OUT_STOP. The output is
quantized in 30 ps steps and holds at 16 steps (480 ps) beyond the input range. It is built
from sg13_lv devices of IHP SG13G2 and has no bias, clock or logic.

START and STOP run down two 16-stage vernier lines of one buffer type, the start line loaded by
switched unit loads, so that the stop edge gains 3.75 ps (RANGE = 0) or 7.5 ps (RANGE = 1) a
stage. A mutex at every stage grants the line that arrives first, and the grants form a
thermometer code. START also launches, through a fixed delay, a gain line of 30 ps stages, and a
selector with held selects passes the tap of the code to OUT_STOP, while a copy of one branch
passes tap 0 to OUT_START. The vernier core is drawn in Magic and every figure below comes from
its extracted netlist.

.. image:: vernier_core.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - START
     - input
     - Rising edge starts the residue; its falling edge resets the amplifier
   * - STOP
     - input
     - Rising edge ends the residue. May rise before START (code 0) or not at all (code 16)
   * - RANGE
     - input
     - 0 for gain 8, 1 for gain 4
   * - OUT_START
     - output
     - Rising edge from gain-line tap 0
   * - OUT_STOP
     - output
     - Rising edge from tap k, k x 30 ps after OUT_START
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operating conditions and input protocol
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.32
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - Input edge, 10 to 90%
     - 20
     - 60
     - ps
   * - START and STOP edge difference
     -
     - 2
     - ps
   * - START high time
     - 6
     -
     - ns
   * - STOP high after the later rising edge
     - 1.5
     -
     - ns
   * - Low time of both inputs before an event
     - 4
     -
     - ns
   * - RANGE setup before START rises
     - 5
     -
     - ns
   * - Output load, each output
     -
     - 30
     - fF

A mutex whose STOP request falls before it has decided resolves towards START, so STOP must
stay high until the slowest decision has been taken and its select has been set. At ss_cold a
0.05 ps tie takes 931 ps to resolve and the select 116 ps more to set (mutex and branch block
benches), so STOP stays high for 1.5 ns after the later of the two rising edges. The same rule
covers an early STOP: when STOP rises before START, it stays high until 1.5 ns after START
rises, so that the select of code 0 is set while ARM and WIN_STOP[1] are both high.

START stays high at least 6 ns, because ARM falls with START and clears the selects, so OUT_STOP
must rise before it (latency below). The fixed delay is set so that a decision at ss_cold may
take 2.42 to 2.56 ns before its select is due (``make decision`` on the tree of commit 7aea877,
mutex 16 at both ranges, core extracted); a decision takes about 0.9 ns 1 ps from the tie and
130 to 170 ps more for each factor of e nearer. A tie nearer than about 1e-5 ps can still stay
undecided past its tap, so that OUT_STOP comes late and the event reads a higher code.

Transfer
--------

The output interval is 30 ps times the code. The code counts the vernier stages at which the start
edge still leads, so it is floor(input / 3.75 ps) at RANGE = 0 and floor(input / 7.5 ps) at
RANGE = 1, clamped to 0 and 16. A missing STOP gives code 16. A missing START gives no output
edge. This is the transfer at tt, nearly: there code 16 begins at 62.2 ps (range 0) and
123.5 ps (range 1). The unit-load step follows the corner, so code 16 begins at about 47.8 ps
(range 0) and 95.2 ps (range 1) at ff_hot, 44.6 ps and 88.6 ps at ff_cold_hv and 87.5 ps and
173.5 ps at ss_cold, and every larger input reads code 16 (last transition of the transfer
bench, whole amplifier with the core extracted, clean-clone CI run of commit 7aea877).

Results
-------

Every figure below comes from the whole amplifier at transistor level with the vernier core
extracted from its drawing, in the clean-clone CI run of commit 81902ad (``make check``; its
transfer, offset, power and model figures are those of the run of commit 7aea877), except
the model row, which compares the model with transistor events of the same run, and the step
ratio, which the vernier core's own configuration measures on the extracted core alone. Two
values are gain 8 / gain 4. The corners are the three locked ones and ff_cold_hv, ff at 1.32 V
and -20 C, the fastest that the operating ranges allow. The margin is the distance from the
worst corner to the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst corner
     - Margin
   * - Reversals (monotonic), count
     - 0
     - 0
     - 0 at every corner
     - met
   * - Bad events (function), count
     - 0
     - 0
     - 0 at every corner
     - met
   * - Code error at tt (function_tt), code
     - at most 1
     - 1 / 1
     -
     - met
   * - Gain at range 0 (gain8)
     - 7.2 to 8.8
     - 7.873
     - 7.343 at ff_cold_hv, 8.575 at ss_cold
     - 0.143
   * - Gain at range 1 (gain4)
     - 3.6 to 4.4
     - 3.946
     - 3.680 at ff_cold_hv, 4.319 at ss_cold
     - 0.080
   * - Gain ratio
     - 1.94 to 2.06
     - 1.990
     - 1.990 at ff_hot, 1.993 at ff_cold_hv; no figure at ss_cold
     - open
   * - DNL, step
     - at most 0.5
     - 0.008
     - 0.022 at ff_hot; no figure at ss_cold
     - open
   * - Offset of the first transition, sigma of 30 samples, ps
     - at most 2.5
     - 1.790
     -
     - 0.71
   * - Power at 10 MHz, uW
     - at most 60
     - 58.03
     -
     - 1.97
   * - Model against transistors, step
     - at most 0.5
     - 0.070
     -
     - 0.43
   * - Step ratio of the core (vernier core configuration)
     - 1.94 to 2.06
     - 2.003
     - 2.008 at ff_hot
     - 0.052
   * - Gain within 5% (stretch rows)
     - 7.6 to 8.4, 3.8 to 4.2
     - 7.873 / 3.946
     - 8.575 / 4.319 at ss_cold, 7.343 / 3.680 at ff_cold_hv
     - missed
   * - Level error of an event (project goal), ps
     - at most 1
     - 2.66 / 2.63
     - 5.47 / 5.47 at ss_cold
     - missed

The gain ratio and DNL have no figure at ss_cold, because the linearity bench's transition
estimates there disagree by more than its own 0.1 ps rule (0.1179 ps at range 1; 0.0848,
0.0674 and 0.0734 ps at tt, ff_hot and ff_cold_hv). Read with the rule set aside, outside the
project, a ``signoff sim`` run of the same bench at ss_cold gives a gain ratio of 1.9826 and a
DNL of 0.0189 step there. At range 1 the mutex latches act back on the lines through their taps
and the supply adds to it (design notes, spread of the transition estimates on the second
drawing).
These rows and the level-error goal stand in signoff/pending, so the amplifier is not signed
off. The level error is largest at code 16 at every corner. With the earlier fixed delay (runs
of commits 5aaf79a and 4cb8bbb) a near tie at mutex 15 at ss_cold decided after its tap, which
gave one bad event at gain 8 and a level error of 22.57 / 15.17 ps there.

Latency and reset
-----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_cold_hv
   * - START to OUT_STOP, missing STOP (ns)
     - 2.91
     - 4.70
     - 2.11
     - 1.91
   * - Reset margin before the next event, 4 ns low (ns)
     - 2.44
     - 1.59
     - 2.85
     - 2.94

Both are from the transfer bench of the clean-clone CI run of commit 7aea877, the latency from
the start of START's ramp to OUT_STOP of the event without STOP. The latency is set by the
fixed delay, which waits for the slowest decision at ss_cold, and is above the 3.2 ns that the
plan allows there; START's 6 ns high time covers it, and single events at ss, 1.08 V and 85 C
(a crossing) put the code-16 output 4.87 ns after START. The fixed delay resets faster than it
rises, so the reset margin grew (1.81, 0.82, 2.28 and 2.50 ns with the earlier fixed delay).

Mismatch and calibration
------------------------

The offset of the first transition is the row above. Over mismatch of the lines alone, the model
run of 30 fixed seeds at tt (``make model_yield``, each seed's own stage steps from the extracted
core) gave a code-width sigma of about 1.0 ps at both ranges, a DNL of 0.31 to 0.77 step at
range 0 and 0.16 to 0.42 at range 1, no missing code and every seed monotonic. Only 7 of the 30
seeds kept the DNL within 0.5 step at both ranges. The earlier run of the linearity bench over
ten seeds of the first drawing read the gain at range 0 from 6.35 to 9.00. A channel therefore
needs its own calibration in the shared converter: the gain of each range and the code widths,
taken by code density, which the converter's later stage applies. The mutex offsets were not
part of the model run, so the figures are the lines' share.

Model
-----

model/time_amplifier.sv is a real-number SystemVerilog model with the amplifier's ports (START,
STOP and RANGE in, OUT_START and OUT_STOP out) and its times in ps. Transition k of range r lies
at SKEW_RANGEr + k x STEP_RANGEr + OFFSET_RANGEr, the code is the number of transitions below the
input (16 without STOP), OUT_START rises LATENCY after START and OUT_STOP code x GAIN_STAGE +
BRANCH_DELAY after OUT_START, and both fall with START. Nothing happens without START. To use it,
instantiate ``time_amplifier`` with the parameters that the model bench printed for the corner
of interest, for example:

.. code-block:: systemverilog

   time_amplifier #(
       .STEP_RANGE0(3.9113), .STEP_RANGE1(7.7602),
       .SKEW_RANGE0(-2.3977), .SKEW_RANGE1(-4.4168),
       .OFFSET_RANGE0(2.0485), .OFFSET_RANGE1(3.6939),
       .STOP_STAGE(50.029), .GAIN_STAGE(30.796),
       .BRANCH_DELAY(-2.3024), .LATENCY(2395.0)
   ) amplifier (.START(start), .STOP(stop), .RANGE(range),
                .OUT_START(out_start), .OUT_STOP(out_stop));

These are the figures that the model bench printed at tt in the clean-clone CI run of commit
7aea877, from the extracted core (``make first_look`` runs the same bench);
``make model_transfer`` prints them at tt, ss_cold, ff_hot and ff_cold_hv. The model places
every transition and output level within 0.070 step of the transistors at tt (same run, limit
0.5 step), with a
timescale of 1 ps / 1 fs in Icarus (``iverilog -g2012``).

Plots
-----

.. image:: transfer.png

.. image:: dnl.png

.. image:: gain.png

The plots are drawn by scripts/plot_datasheet.tcl (``make plots``) from the records of a
clean-clone CI run (the transfer and gain plots from that of commit 7aea877, the DNL plot from
that of commit 81902ad, in which the transfer records were the same), so they show the whole amplifier at transistor level with
the core extracted, at tt, ss_cold, ff_hot and ff_cold_hv. The transfer plot gives OUT_STOP -
OUT_START of every event from rest at both ranges against the ideal staircase. Its output step
follows the gain-line stage (30.8 ps at tt, 47.2 ps at ss_cold, 22.5 ps at ff_hot and 21.0 ps
at ff_cold_hv), so the code 16 level moves with the corner. The DNL plot, from the linearity records of the clean-clone CI run of commit 81902ad, gives the
width of codes 1 to 15 against the mean width of its range where the linearity bench gave its
figures (tt, ff_hot and ff_cold_hv), and its key gives the bench's reason where it gave none
(ss_cold). The gain plot gives the gain error of both ranges against the 10% limit and the 5% target,
with the crossed corners of the block benches (``make crossings`` on the tree of commit
7aea877, table in the design notes), which read the gain 3 to 5% low against the extracted
core.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Entry
     - Content
   * - input_buffer
     - xschem
     - START and STOP input buffers, identical
   * - line_buffer
     - xschem
     - Two-inverter buffer of both vernier lines and their end dummies, with reset devices 1.4
       times narrower than its event devices
   * - delay_buffer, fixed_buffer
     - xschem
     - Balanced two-inverter buffer of the launch, the RANGE driver and the fixed delay's
       sharpening stage, and the stage of which the fixed delay has five, skewed into the
       rising edge (event devices three short-channel devices in series)
   * - fixed_balanced
     - xschem
     - Balanced long-channel (L = 0.3 um) stage, the last of the fixed delay
   * - unit_load
     - xschem
     - One switched load: an NMOS-type capacitor on the rising output and a smaller PMOS-type
       capacitor on the falling inner node, both inverting late in the swing, each with a
       bottom-plate switch whose source is on its rail
   * - mutex
     - xschem
     - One inverting tap on each line, a NOR latch on the falling requests and the dual form
       of the mutual-exclusion filter, grants active high. By De Morgan this is the NAND
       arbiter with its filter acting on the inverted requests
   * - vernier_stage, vernier_core
     - SPICE, drawn
     - Start and stop buffers with their loads and a mutex; 16 stages, end dummies, RANGE driver,
       LAUNCH buffer with its dummy and decoupling. Drawn in Magic, 232.4 um by 29.3 um, with the
       lines mirrored about a shielded row of mutexes
   * - rail_splitter, gain_stage, gain_line
     - xschem, SPICE
     - Complementary splitter, single-inversion stages of 30.8 ps at tt (nominal 30 ps) on two
       cross-coupled rails with a buffered tap, and the fixed delay
   * - select_branch, branch_dummy, or_gate5, output_driver, selector
     - xschem, SPICE
     - Held selects with transmission gates, a two-level dynamic OR tree with equal paths,
       footed on ARM, and the output drivers
