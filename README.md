# wetland-vernier

A residue time amplifier for the fine stage of a PET time-to-digital converter, at transistor level
on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It takes the start and stop edges left
by the coarse stage and returns an edge pair whose interval is the input times 8 (RANGE = 0, 0 to
60 ps at typical) or times 4 (RANGE = 1, 0 to 120 ps at typical). The output is quantized in
30 ps steps, one for each 3.75 ps or 7.5 ps of input at typical, and holds at 16 steps beyond
the range, so a shared 30 ps converter can resolve it.

The amplifier uses three delay lines. A 16-stage vernier pair, built from one buffer type, lets the
stop edge gain one unit-load step per stage on the start edge. Mutex arbiters flag the stage where
the edges cross. A gain line of 30 ps stages, launched from START through a fixed delay, supplies
the output edges, and a selector passes the tap that the arbiters point at.

```
START -> input buffer -+-> start line: 16 x [line buffer + unit load A on, B = RANGE]
                       |        | tap k
                       |      mutex k -> WIN_START[k], WIN_STOP[k]
                       |        | tap k
STOP  -> input buffer -|-> stop line : 16 x [line buffer + unit loads A, B off]
                       +-> LAUNCH -> fixed delay -> gain line, taps 0..16, 30 ps each
                       +-> ARM                            |
                  17 held selects, transmission gates, OR tree -------------> OUT_STOP
                  copy of one branch on tap 0 --------------------------------> OUT_START
```

## Results

Every bench of the time amplifier simulates the vernier core extracted from its second drawing.
The figures below are from the clean-clone CI run of commit 81902ad (`bash .ci/run` with an
empty HOME, nothing else on the machine), which ended SIGNOFF OPEN for the time amplifier
(everything that failed stands in signoff/pending) and SIGNOFF PASS for the core, exit 0, in
4758 s. That commit runs the linearity bench's core deck at trtol 0.1 (design notes, spread of
the transition estimates on the second drawing); its transfer, offset, power and model figures
are those of the run of commit 7aea877, which set the fixed delay from the drawn core's
decision time at ss_cold (design review, finding 56). Two values are gain 8 / gain 4.

Extracted core, CI run of commit 81902ad:

| Row | Limit | tt | ss_cold | ff_hot | ff_cold_hv | Status |
|---|---|---|---|---|---|---|
| Reversals (monotonic) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| Bad events (function) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| Code error at typical (function_tt) | at most 1 | 1 / 1 | | | | met |
| Gain at range 0 (gain8) | 7.2 to 8.8 | 7.873 | 8.575 | 7.444 | 7.343 | met |
| Gain at range 1 (gain4) | 3.6 to 4.4 | 3.946 | 4.319 | 3.734 | 3.680 | met |
| Gain ratio | 1.94 to 2.06 | 1.990 | no figure | 1.990 | 1.993 | pending at ss_cold: the linearity bench fails its 0.1 ps rule there (0.1179 ps) |
| DNL (step) | at most 0.5 | 0.008 | no figure | 0.022 | 0.015 | pending at ss_cold, as the gain ratio |
| Offset sigma, 30 samples (ps) | at most 2.5 | 1.790 | | | | met |
| Power at 10 MHz (uW) | at most 60 | 58.03 | | | | met (target 50 missed) |
| Model against transistors (step) | at most 0.5 | 0.070 | | | | met (target 0.1) |
| Gain within 5% (stretch) | 7.6 to 8.4, 3.8 to 4.2 | 7.873 / 3.946 | 8.575 / 4.319 | 7.444 / 3.734 | 7.343 / 3.680 | missed at ss_cold, ff_hot and ff_cold_hv |
| Level error (goal, ps) | at most 1 | 2.66 / 2.63 | 5.47 / 5.47 | 1.07 / 1.07 | 1.40 / 1.40 | missed, pending |

ff_cold_hv is ff at 1.32 V and -20 C, the fastest corner that the operating ranges allow; it is
a corner of signoff/time_amplifier.toml beside the three locked ones. Every near tie of the
transfer runs lay within 0.025 ps of its transition, and every one decided in time. The
transfer bench prints the spread of its transition estimates without gating it. The
linearity bench's largest spreads were 0.0848, 0.1179, 0.0674 and 0.0734 ps at tt, ss_cold,
ff_hot and ff_cold_hv. With its 0.1 ps rule set aside in a copy of its post script outside the
project, a `signoff sim` run of the same bench at ss_cold (same deck, same spreads) read a
gain ratio of 1.9826 and a DNL of 0.0189 step. The level error is largest at code 16 at every corner. The runs of commits
5aaf79a and 4cb8bbb, with the earlier fixed delay, read one bad event at ss_cold (a near tie at
mutex 15 that decided after its tap) and a level error of 22.57 / 15.17 ps there.

The vernier core's own configuration (DRC, LVS, extraction, the step ratio on the extracted core
and the three planted faults) ended SIGNOFF PASS (`signoff run signoff/vernier_core.toml`, 479 s
in the same CI run): step ratio 2.003, 1.998 and 2.008 at tt, ss_cold and ff_hot, and each
fault caught (the missing tap via by lvs, set B strapped on in stage 2 and set B at minimum
width by step_ratio).

Only a last line of SIGNOFF PASS is signed off. The time amplifier is not signed off: the rows
marked pending above stand in signoff/pending.

## Status

Every block is at transistor level. The vernier core is drawn in Magic on its second floorplan:
the two lines mirrored about a row of mutexes behind grounded shields, the line buffers drawn
like standard cells, the plate switches in outer rows and decoupling in the free rows. Every
bench of the time amplifier simulates it extracted. A stage output carries 4.32 fF of wiring
and an inner node 2.41 fF (budgets 5 and 2.5 fF), no line node couples more than 0.036 fF to an
arbiter node, start and stop twins agree within 0.001 fF (`make core_caps` on the extracted drawing of
commit 34e5cc8, unchanged since), and the stop-line
stage is 50.03 ps at tt. The fixed delay is five stages skewed into the rising edge and a
balanced last stage, set from the decision time of the drawn core's mutex at ss_cold, the OR
gates are footed
on ARM, and the gain line, fixed delay and selector carry wire estimates from a stated floorplan
(design notes, energy and wire estimates). Every event of the transfer and linearity benches
checks the grant of every mutex against its own transition, reads its grants 1 ns after its last
needed edge, and the transitions of both benches come from one estimator.

A real-number SystemVerilog model (model/time_amplifier.sv) places each transition at the sum of
the stage delay differences up to its mutex plus the mutex offset and each output level at the
gain-line tap interval plus the branch delay. Its command bench takes every parameter from block
simulations of the extracted core and the gain line at the corner, sweeps the model in Icarus in
0.05 ps steps at both ranges and compares it with whole-amplifier events of the same run. Three
faults are planted as patches in tests/faults/ and caught by the vernier core's sign-off: a
missing tap via (lvs), set B strapped on in stage 2 and set B's capacitor drawn at minimum width
(both step_ratio). The first of the two circuit faults also moves the model bench's figure to
0.92 step in a run outside CI. Every event's operating point starts from generated rest node
sets, which took it from about 10 s to 2 s.

What is not met stands in signoff/pending, which CI prints: the gain ratio and DNL at
ss_cold, where the linearity bench's own 0.1 ps rule gives no figure (0.118 ps at range 1: the
mutex latches act back on the lines through their taps, and the supply adds to it; design
notes, spread of the transition estimates on the second drawing), and the level-error goal. None of them has yet the analysis and three attempts that would let it stand
at a release, so the amplifier is not released. Not built or not run yet: the full run of `make offset_split`
(built, smoke-run on two seeds a group), `make mismatch` on the second drawing (the model's run
over 30 seeds of the lines stands in its place for the datasheet), the resizing of the event
devices and the mutex tap for matching, the gating of the transfer bench's transition spread (it
is printed), the half-step run of each whole-circuit bench and the transfer run with 30 ps and
50 ps edges. CI took 4758 s in the run of commit 81902ad, on a quiet machine, over its
60-minute budget and far from the 30 minutes aimed at (run times below). At ss_cold the drawn
core's mutex latch resolves a near tie slowly (a time constant of 130 to 170 ps), so the fixed
delay is set from its measured decision time (`make decision`): a decision may take 2.42 to
2.56 ns there, and only a tie nearer than about 1e-5 ps stays undecided past its tap, where
OUT_STOP comes late and the event reads a higher code (design review, finding 56). Because ARM
falls with START, START now stays high at least 6 ns. At every crossed corner at 1.08 V the
branch bench's code-0 hand-over, which lies outside the port rule, sets no select (design review,
finding 63). The design notes (doc/design_notes.rst) record the block benches, the gain tracking
study and its crossings, the energy by block, the drawn core, the transition figures, the model
and each design failure, the design review (doc/design_review.rst) the faults found in the plan
and what covers them, and the datasheet (doc/datasheet.rst) the ports, the operating conditions,
the results, the use of the model and the plots.

## Ports

| Port | Direction | Description |
|---|---|---|
| START | input | Rising edge starts the residue. High for at least 6 ns |
| STOP | input | Rising edge ends the residue. High for at least 1.5 ns after the later of the two rising edges. May rise before START (code 0) or not at all (code 16) |
| RANGE | input | 0 for gain 8, 1 for gain 4. Static from 5 ns before START rises until both inputs are low |
| OUT_START | output | Rising edge from gain-line tap 0, 30 fF load |
| OUT_STOP | output | Rising edge from tap k, 30 ps x k after OUT_START, 30 fF load |
| VDD, VSS | supply | 1.08 to 1.32 V |

START and STOP edges are 20 to 60 ps (10 to 90%) and equal within 2 ps. Both inputs are low for at
least 4 ns before the next event.

## Use

These commands do everything on a fresh machine with the tools below:

    make first_look   # the model bench at typical: block simulations, the model's sweep and six transistor events
    make transfer     # the transfer bench at typical: output interval for every input, both gains
    make check        # builds the netlists, runs the tests, signs off, prints signoff/pending
    make layout_check # draws the vernier core and runs DRC and LVS on one stage and the core

`make first_look` is the first look. It simulates the extracted core and the gain line at tt,
takes every parameter of the real-number model from those runs, sweeps the model in 0.05 ps steps
at both ranges, compares it with six whole-amplifier events and prints the model's gain, DNL and
INL. It runs on one core; its model run took 12 minutes in the CI run of commit 81902ad, with
other runs on every core. `make transfer` is the second look, the transistor transfer bench at
tt, whose two runs (gain 8 and gain 4) took 41 minutes on one core apiece in the same run. `make check` is the test command that CI
(`.ci/run`) calls. `make netlists` alone turns the xschem cells into SPICE under build/. Outside
CI, `make core_caps` prints the extracted wiring of every line node, its stop-line twin and its
largest coupling to an arbiter node against their budgets, `make energy` the energy of each
block per event at tt (about 10 CPU-minutes), `make decision` measures the decision time of
mutex 16 near its tie at ss_cold against the time that the fixed delay allows (57 minutes on
one core beside a CI run), `make crossings` runs the block benches at the
crossed corners and prints the gain of each (about 8 minutes on 8 cores), `make tolerance`
repeats the simulator tolerance study (about an hour on 3 cores), `make mismatch` runs the
linearity bench at tt for ten fixed mismatch seeds, and `make offset_split` runs the offset
bench at tt with mismatch in one group of the core at a time (input buffers, launch buffers,
stage 1, mutex 1), thirty seeds each, about four CPU-minutes a sample. `make model_transfer`
runs the model bench at the four corners of the sign-off and prints the model's gain, DNL and
INL at each, `make model_crossings` does the same at thirteen corners of
benches/crossings.toml, all but the passive corners, which read as their MOS corners (its gain
counts the hold at code 16 inside the fit window, which the block benches' ratio leaves out),
`make model_yield` runs the model over thirty fixed mismatch seeds of the core's lines at tt
and prints the yield of monotonicity and DNL, and `make nodeset` writes the rest node sets
(spice/rest_amplifier.spice, spice/rest_core.spice) that every event deck takes as the starting
guess of its operating point, to be run again after a change of the circuit or the drawing.

The project needs `signoff`, the sign-off command installed on these machines. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails stands in signoff/pending.
It also needs ngspice, xschem, Icarus Verilog (iverilog and vvp, for the model), Magic, Netgen,
KLayout, tclsh with tcllib, GNU make and the IHP SG13G2 PDK under $PDK_ROOT. `make layout_png` draws the pictures of the layout with a short
KLayout macro (scripts/layout_png.py), the one script that is not Tcl, because KLayout has no
Tcl interface and Magic's PNM plot drew an empty picture without a display. `make plots` draws
the transfer, DNL and gain plots of the datasheet from the last whole sign-off run with gnuplot
(`apt-get install gnuplot-nox`), and `make plots CROSSINGS_TABLE=FILE` adds the crossed corners
from a saved output of scripts/crossings_table.tcl.

Run times in the clean-clone CI run of commit 81902ad, wall clock of each one-thread run with
eight runs at a time on eight cores and nothing else on the machine, from the times of each
run's files:

| Bench | Runs | Time of one run | Time in all |
|---|---|---|---|
| transfer | 8 (4 corners, 2 gains) | 35 to 51 min (ss_cold the longest) | 328 min |
| linearity | 4 | 27 to 40 min (ss_cold the longest) | 133 min |
| offset | 30 samples | 1.6 to 3.0 min | 63 min |
| power | 1 | 15 min | 15 min |
| model | 1 (tt) | 12 min | 12 min |
| core (vernier_core.toml, with DRC, LVS, extraction and three faults) | 3, and 9 fault reruns | 479 s for the whole configuration, beside the other | not split out |
| tests | 1 | about 15 s | |

The whole of `.ci/run` took 4758 s, with about 551 minutes of simulation runs (CPU time was not
measured in this run): under CI's 120-minute limit, but over the 60 minutes on eight cores of
the project's budget and far from the 30 aimed at. The linearity core deck at trtol 0.1 costs
about a sixth more than at 0.25 (37 against 32 minutes for the core deck at ss_cold in scratch
runs), and the linearity runs took 27 to 40 min against 27 to 41 min in the run of commit
7aea877, which shared the machine with other runs and took 5867 s in all. The clean-clone CI
run of commit 4cb8bbb, with the earlier fixed delay and nothing beside it, took 4153 s and 466
CPU-minutes (transfer 31 to 48 min a run); the longer fixed delay and the 6 ns START of commit
7aea877 cost about a fifth of the transfer bench. The power and model runs start last, after the offset samples, and end
the run. Every looping deck destroys each run's plot before the next, which keeps a transfer
process near 250 MB instead of 2 GB. The cost of the transfer and linearity benches still has
to come down (design notes, cost of one run on the second drawing); on a two-core machine the
runs would take over 230 minutes, over CI's limit.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells (schematic and symbol) |
| spice/ | The levels above, one block a file, and the generated rest node sets |
| benches/ | ngspice testbenches, and the configurations of the runs outside CI |
| model/ | Real-number SystemVerilog model of the amplifier and the sweep that the model bench runs |
| layout/ | Magic script of the vernier core and the configuration that matches one stage |
| scripts/ | Tcl measurement scripts that the benches run after ngspice, the linearity runner, the per-node capacitance table, the plots of the datasheet and the KLayout macro that draws the layout pictures |
| tests/ | Tests of the measurement scripts, with their inputs in tests/cases/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design notes and design review |
