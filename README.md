# wetland-vernier

A residue time amplifier for the fine stage of a PET time-to-digital converter, at transistor level
on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It takes the start and stop edges left
by the coarse stage and returns an edge pair whose interval is the input times 8 (RANGE = 0, 0 to
60 ps) or times 4 (RANGE = 1, 0 to 120 ps). The output is quantized in 30 ps steps, one for each
3.75 ps or 7.5 ps of input, and holds at 16 steps beyond the range, so a shared 30 ps converter can
resolve it.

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

Every bench of the time amplifier simulates the vernier core extracted from its layout. The
figures below are from the clean-clone CI run of commit 37d8343 (`bash .ci/run` with an empty
HOME), which had the same circuits and decks as this commit. That run ended SIGNOFF FAIL, because
the offset row was missed and not yet listed in signoff/pending; it is listed now, with every
other row that the extracted core misses. Two values are gain 8 / gain 4.

Extracted core, CI run of commit 37d8343:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Reversals (monotonic) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| Bad events (function) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| Code error at typical (function_tt) | at most 1 | 1 / 1 | | | met |
| Gain at range 0 (gain8) | 7.2 to 8.8 | 7.724 | 8.569 | 7.258 | met |
| Gain at range 1 (gain4) | 3.6 to 4.4 | 3.926 | 4.363 | 3.648 | met |
| Gain ratio | 1.94 to 2.06 | 1.962 | no figure | 1.960 | pending: the linearity bench fails its 0.1 ps rule at ss_cold (0.159 ps) |
| DNL (step) | at most 0.5 | 0.020 | no figure | 0.027 | pending, as the gain ratio |
| Offset sigma, 30 samples (ps) | at most 2.5 | 2.729 | | | missed, pending |
| Power at 10 MHz (uW) | at most 60 | 69.42 | | | missed, pending |
| Model against transistors | at most 0.5 step | | | | not built, pending |
| Gain within 5% (stretch) | 7.6 to 8.4, 3.8 to 4.2 | 7.724 / 3.926 | 8.569 / 4.363 | 7.258 / 3.648 | missed at ss_cold and ff_hot |
| Level error (goal, ps) | at most 1 | 1.43 / 1.40 | 3.14 / 4.99 | 0.59 / 0.58 | missed, pending |

The step ratio of the drawn core, from its own configuration in the f70a07f run, is 1.975, 1.977
and 1.983; the core's layout has not changed since.

Schematic core, CI run of commit f70a07f (the drawn core's step ratio is from its extracted
layout, in the same run):

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Reversals (monotonic) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| Bad events (function) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| Code error at typical (function_tt) | at most 1 | 1 / 1 | | | met |
| Gain at range 0 (gain8) | 7.2 to 8.8 | 7.752 | 8.541 | 7.310 | met |
| Gain at range 1 (gain4) | 3.6 to 4.4 | 3.902 | 4.296 | 3.678 | met |
| Gain ratio | 1.94 to 2.06 | 1.983 | 1.988 | 1.982 | met |
| DNL (step) | at most 0.5 | 0.008 | 0.013 | 0.018 | met |
| Offset sigma, 30 samples (ps) | at most 2.5 | 2.134 | | | met |
| Power at 10 MHz (uW) | at most 60 | 55.85 | | | met |
| Model against transistors | at most 0.5 step | | | | not built, pending |
| Step ratio of the drawn core, extracted | 1.94 to 2.06 | 1.975 | 1.977 | 1.983 | met |
| Gain within 5% (stretch) | 7.6 to 8.4, 3.8 to 4.2 | 7.752 / 3.902 | 8.541 / 4.296 | 7.310 / 3.678 | missed at ss_cold and ff_hot |
| Level error (goal, ps) | at most 1 | 1.44 / 1.44 | 3.17 / 3.17 | 0.59 / 0.58 | missed, pending |

On the schematic the gain is within 8.6% of nominal at the three locked corners, and within
8.5% at every crossed corner on the block benches (design notes, gain tracking). No switched MOS
unit tracks within 5%, so the stretch rows stay missed at ss_cold and ff_hot. On the extracted
core the gain at ff_hot is 0.8% inside its row.

Only a last line of SIGNOFF PASS is signed off. The time amplifier is not signed off: its power,
offset and linearity rows are missed on the extracted core and stand in signoff/pending with the
model row and the level-error goal. The vernier core's own sign-off (DRC, LVS, extraction, the step
ratio on the extracted core and the planted layout fault) ended SIGNOFF PASS in the f70a07f run.

## Status

Every block is at transistor level. The vernier core is drawn in Magic, and every bench of the
time amplifier simulates it extracted; the offset bench instantiates the whole drawn core. On the
drawn core the stop-line stage is 71 ps at tt, outside its 50 to 60 ps budget, the power is
69.42 uW against its 60 uW row, the offset sigma 2.729 ps against 2.5 ps, and at ss_cold the arbiters' coupling to the line nodes spreads
the linearity bench's transition estimates by 0.159 ps against its 0.1 ps rule, so the gain
ratio and DNL rows have no figure there. The line wiring and the arbiter's coupling to the lines
must come down. What is not met or not built stands in signoff/pending, which CI prints: the
real-number model and its comparison, the power, offset, gain-ratio and DNL rows, the level-error goal,
the two planted circuit faults and the core's decoupling. The design notes (doc/design_notes.rst)
record the block benches, the gain tracking study, the simulator tolerance study, the drawn core,
the runs on it and each design failure, the design review (doc/design_review.rst) the faults
found in the plan and what covers them, and the datasheet (doc/datasheet.rst) the ports and
operating conditions.

Not run yet: the half-step run of each whole-circuit bench (one whole-circuit event was run at
half the truncation tolerance in the tolerance study), the transfer run with 30 ps and 50 ps
edges, and the mismatch run on the extracted core (`make mismatch`). Its first run, on the
schematic core, was stopped after five of its ten samples. Three of the five had a DNL over
0.5 step (worst 0.664), because the code widths at range 0 spread by 1.1 ps sigma from
stage-delay mismatch between the lines (design notes, linearity over mismatch).

## Ports

| Port | Direction | Description |
|---|---|---|
| START | input | Rising edge starts the residue. High for at least 4 ns |
| STOP | input | Rising edge ends the residue. High for at least 1.5 ns after the later of the two rising edges. May rise before START (code 0) or not at all (code 16) |
| RANGE | input | 0 for gain 8, 1 for gain 4. Static from 5 ns before START rises until both inputs are low |
| OUT_START | output | Rising edge from gain-line tap 0, 30 fF load |
| OUT_STOP | output | Rising edge from tap k, 30 ps x k after OUT_START, 30 fF load |
| VDD, VSS | supply | 1.08 to 1.32 V |

START and STOP edges are 20 to 60 ps (10 to 90%) and equal within 2 ps. Both inputs are low for at
least 4 ns before the next event.

## Use

Two commands do everything on a fresh machine with the tools below:

    make transfer     # the transfer bench at typical: output interval for every input
    make check        # builds the netlists, runs the tests, signs off, prints signoff/pending
    make layout_check # draws the vernier core and runs DRC and LVS on one stage and the core

`make check` is the test command that CI (`.ci/run`) calls. `make netlists` alone turns the xschem
cells into SPICE under build/. Outside CI, `make crossings` runs the block benches at the crossed
corners and prints the gain of each (about 8 minutes on 8 cores), `make tolerance` repeats the
simulator tolerance study (about an hour on 3 cores), `make mismatch` runs the linearity bench
at tt for ten fixed mismatch seeds, and `make core_caps` prints the extracted capacitance of
every start-line node against its stop-line twin.

The project needs `signoff`, the sign-off command installed on these machines. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails stands in signoff/pending.
It also needs ngspice, xschem, Magic, Netgen, KLayout, tclsh with tcllib, GNU make and the IHP
SG13G2 PDK under $PDK_ROOT. `make layout_png` draws the pictures of the layout with a short
KLayout macro (scripts/layout_png.py), the one script that is not Tcl, because KLayout has no
Tcl interface and Magic's PNM plot drew an empty picture without a display.

Run times in the CI run of commit f70a07f, wall clock, one thread each and eight runs at a time on
eight cores:

| Bench | Runs | Time of one run |
|---|---|---|
| transfer | 6 (3 corners, 2 gains) | 35 to 48 min (ss_cold the longest) |
| linearity | 3 | 18 to 19 min |
| power | 1 | 17 min |
| offset | 30 samples | 25 to 49 s |
| core (vernier_core.toml, with DRC, LVS, extraction and the fault) | 3 | 106 s for the whole configuration |
| tests | 1 | under 10 s |

The time amplifier's sign-off took 3188 s and the core's 106 s, 3314 s in all against the 60
minutes aimed at. The transfer runs at ss_cold set the length. The power run started only after
the linearity runs and the offset samples, whatever the order of the benches in the
configuration. A second clean-clone run of the same circuits (commit 062214b, documentation
changes only) took 4135 s (3962 s and 151 s), over the 60 minutes aimed at and under CI's
120-minute limit, so the run time varies by about a fifth on this machine. These times are for
the schematic core.

On the extracted core, in `signoff sim` runs of this commit's circuits with eight to ten runs
sharing the eight cores: a transfer run took 50 minutes at ff_hot and 62 minutes at ss_cold and
gain 4, 65 minutes at ss_cold and gain 8, the power
run 26 minutes, a linearity run at ff_hot 29 minutes (core deck at trtol 0.25) and an offset
sample 3.8 to 4.6 minutes. In the clean-clone CI run of commit 37d8343 the time amplifier's
sign-off took 4726 s (79 minutes), over the 60 minutes aimed at and under CI's 120-minute limit.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells (schematic and symbol) |
| spice/ | The levels above, one block a file |
| benches/ | ngspice testbenches |
| layout/ | Magic script of the vernier core and the configuration that matches one stage |
| scripts/ | Tcl measurement scripts that the benches run after ngspice, the linearity runner, the per-stage capacitance table and the KLayout macro that draws the layout pictures |
| tests/ | Tests of the measurement scripts, with their inputs in tests/cases/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design notes and design review |
