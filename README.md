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

All figures are from the schematic, in the clean-clone CI sign-off run of 2026-12-20
(`bash .ci/run`, `signoff run signoff/time_amplifier.toml`, 6340 s). The transfer gains at
ss_cold and ff_hot were taken again from that run's own transfer records after a fault in the
level assignment was fixed (see the design notes); the run itself had printed 7.28 and 3.65
at ss_cold and 8.05 and 4.02 at ff_hot. Two values are gain 8 / gain 4.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Reversals (monotonic) | 0 | 0 / 0 | 1 / 0 | 0 / 0 | pending |
| Bad events (function) | 0 | 0 / 0 | 1 / 1 | 0 / 0 | pending |
| Code error at typical (function_tt) | at most 1 | 0 / 0 | | | met |
| Gain at range 0 (gain8) | 7.2 to 8.8 | 8.055 | 9.628 | 7.117 | pending |
| Gain at range 1 (gain4) | 3.6 to 4.4 | 4.056 | 4.829 | 3.598 | pending |
| Gain ratio | 1.94 to 2.06 | 1.986 | 1.994 | 1.978 | met |
| DNL (step) | at most 0.5 | 0.338 | 0.305 | 0.344 | met |
| Offset sigma, 30 samples (ps) | at most 2.5 | 2.23 | | | met |
| Power at 10 MHz (uW) | at most 60 | 63.3 | | | pending |
| Model against transistors | at most 0.5 step | | | | not built |

The gain follows the corner because the gain-line stage slows with its own devices while the
unit-load step, made of MOS capacitors, slows less (design notes, block benches). The stretch
rows (within 5%) are met at tt only. The last line of that run is SIGNOFF FAIL, because five
rows of the pending list written before the run had nothing failing under them (gain8 and
gain4 among them, under the faulty levels). The list now holds the rows that fail with these
figures; a whole sign-off with it has not been run yet.

## Status

This is the first cut. Every block is at transistor level and simulated from its schematic with
estimated wire loads. The vernier core is drawn in Magic as a first cut, with no DRC error and an
LVS match, but no bench simulates it from its layout yet. Every row of the specification but the
core's step ratio has its bench and is run at every corner in CI. What is not met or not built
stands in signoff/pending, which CI prints: the gain over corners and the bad event at ss_cold that
follows from it, one reversal at ss_cold with a short STOP, the power, the real-number model with
its comparison, the drawn and extracted vernier core, and the two planted circuit faults. The design
notes (doc/design_notes.rst) record the block benches and each design failure, the design review
(doc/design_review.rst) the faults found in the plan and what covers them, and the datasheet
(doc/datasheet.rst) the ports and operating conditions.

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
cells into SPICE under build/.

The project needs `signoff`, the sign-off command installed on these machines. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails stands in signoff/pending.
It also needs ngspice, xschem, Magic, tclsh with tcllib, GNU make and the IHP SG13G2 PDK under
$PDK_ROOT. `make layout_png` draws the pictures of the layout with KLayout.

Measured run times in that CI run (wall clock, one thread each, eight runs at a time on eight
cores):

| Bench | Runs | Time of one run |
|---|---|---|
| transfer | 6 (3 corners, 2 gains) | 65 to 77 min |
| linearity | 3 | 52 to 56 min |
| power | 1 | 30 min |
| offset | 30 samples | about 1 min |
| tests | 1 | under 10 s |

The whole sign-off took 6340 s, over the 60 minutes aimed at. The Makefile now starts ten runs
at once (SIGNOFF_JOBS), so that the last two long runs no longer wait for the first two; that
setting has not yet been timed in a whole run.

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
