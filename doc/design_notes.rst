Design notes
============

Short notes on what went wrong on the way, and how it was fixed. Every figure here is from the
schematic, simulated with ``signoff sim`` at the corner named, unless a note says otherwise.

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

Kit variable from the shell
    The machine exports PDK for another kit, and ``make netlists`` picked it up. The Makefile now
    fixes the kit.
