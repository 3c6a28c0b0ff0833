Power over the limit at long delay codes
========================================

The power bench first ran delay code 16 alone. Every delay step up to the tap
switches twice a clock period, so the line's VDDQ power rises with the code,
and the sequencer's scan reaches codes 31 and 63 at the end of each POL half.
At tt, 1.2 V and 100 MHz the channel took 295.4 uW at code 16, 302.0 uW at
code 31 and 302.3 uW at code 63, so every code above about 26 in either POL
half broke the 300 uW limit. The bench now runs codes 16, 31 and 63 and
reports the largest total.

Each step was a 0.3/0.2 um inverter loaded by a 0.25/0.13 um MOS capacitor and
the 1 fF wire load, about 3 fF a step. A step spends its load times VDDQ
squared every clock, and its delay is that load over the stage's current, so
the energy for a given step follows the stage's current rather than its
capacitor. The steps are now minimum-width inverters (PMOS 0.15/0.13 um, NMOS
0.15/0.26 um) with a 0.15/0.13 um capacitor, and the gates that switch at every
code are 0.3 um rather than 0.4 um. Section 0's long capacitor went from 1.05
to 0.9 um, so that its one step still matches the weaker NAND. The 1 fF wire
load per node is the estimate that every schematic carries, and it is now
about two fifths of a step's load (about 2.5 fF from 0.37 uW a code at 1.2 V
and 100 MHz).

The figures are from the schematic. The power rows come from
``signoff sim signoff/droop_probe.toml power --corner tt``, on fcc7e52 before
the change and on 8214a02 after it. The delay line rows before come from the
run d10aefd, and after from ``signoff sim signoff/droop_probe.toml delay_line``
on 8214a02. The ff, -20 C column comes from the same bench with ``--corner
ff_hot --at temp=-20`` (VDDQ 1.32 V), run on each commit outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Channel power at codes 16, 31 and 63, tt (uW)
     - 295.4, 302.0, 302.3
     - 292.5, 297.9, 298.3
   * - Channel VDDQ power at code 63, tt (uW)
     - 63.7
     - 59.6
   * - Smallest step at tt, ss_cold, ff_hot (ps)
     - 42.4, 59.2, 23.9
     - 46.2, 65.0, 37.3
   * - Range at tt, ss_cold, ff_hot (ps)
     - 1485, 2547, 1025
     - 1656, 2709, 1275
   * - Range at ff, -20 C (ps)
     - 949
     - 1086

The smaller steps were chosen in scratch runs of the line alone at tt and
ff_hot, which are not kept. An NMOS of 0.13 um, or of 0.2 um without the step
capacitor, drew a little less but left the ff_hot range under 1000 ps. Section
capacitors of 0.45 um or less made each section 8 to 23 ps shorter than its
steps.

The window and window_slope benches do not include the delay line, and their
figures in the run 8214a02 equal those of d10aefd. In the whole channel the
CLKD edges into the one-shot moved by under 1 ps. The chain bench at ss_cold,
0.90 V (``signoff sim signoff/droop_probe.toml chain --corner ss_cold --at
vrail=0.9`` on fcc7e52, and the run 8214a02) gave a window of 233.0 ps against
233.8 ps and the same count, but the earliest change of CNT after a capture
edge moved from 0.45 to 0.05 ns, because one counter ripple of the burst now
starts just after an edge rather than before it. The capture filter covers a
read inside a ripple, and function_readout is met at every corner.
