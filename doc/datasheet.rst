Residue time amplifier, datasheet
==================================

The amplifier multiplies the interval between a START and a STOP edge by 8 (RANGE = 0) or 4
(RANGE = 1) and returns it as the interval between OUT_START and OUT_STOP. The output is
quantized in 30 ps steps and holds at 16 steps (480 ps) beyond the input range. It is built
from sg13_lv devices of IHP SG13G2 and has no bias, clock or logic.

Operating conditions
--------------------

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
     - 4
     -
     - ns
   * - STOP high after the later rising edge
     - 0.5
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

The STOP rule covers an early STOP. When STOP rises before START, it must stay high until
0.5 ns after START rises, so that the select of code 0 is set while ARM and WIN_STOP[1] are both
high.

Transfer
--------

The output interval is 30 ps times the code. The code counts the vernier stages at which the start
edge still leads, so it is floor(input / 3.75 ps) at RANGE = 0 and floor(input / 7.5 ps) at
RANGE = 1, clamped to 0 and 16. A missing STOP gives code 16. A missing START gives no output edge.

RESULTS_TABLE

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
   * - delay_buffer
     - xschem
     - Two-inverter buffer of both vernier lines, the launch buffer, the RANGE driver and the
       fixed delay
   * - unit_load
     - xschem
     - One switched load: NMOS-type capacitor on the falling node, PMOS-type on the rising node,
       each with a bottom-plate switch whose source is on its rail
   * - mutex
     - xschem
     - Tap buffers, NAND latch and mutual-exclusion filter
   * - vernier_stage, vernier_core
     - SPICE
     - Start and stop buffers with their loads and a mutex; 16 stages, end dummies, RANGE driver,
       LAUNCH buffer with its dummy
   * - rail_splitter, gain_stage, gain_line
     - xschem, SPICE
     - Complementary splitter, 30 ps single-inversion stages on two cross-coupled rails with a
       buffered tap, and the fixed delay
   * - select_branch, branch_dummy, or_gate5, output_driver, selector
     - xschem, SPICE
     - Held selects with transmission gates, a two-level dynamic OR tree with equal paths, and
       the output drivers
