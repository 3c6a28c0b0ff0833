Window lost in the driver taper
===============================

The gate driver forms the window at its head and carries it as a pulse of
about 200 ps through the window gate and the taper. At ss_cold, 0.90 V, every
inverter stage there has edges of 80 to 120 ps, so a node that has not
settled when the closing edge arrives lets the pulse shrink a little at each
stage. In the first driver the level chains were tied by cross-coupled pairs,
which made them take 350 to 400 ps and left the NAND only about 154 ps of
input overlap. The pulse at wb was then a triangle, and it died at e1. The
trim code chosen at 1.11 V gives 199 ps at the shifters at ss_cold, so the
window bench found no window at EN there.

Fix
---

The cross-coupled pairs in the level chains and between the tapers are
removed, so the chains switch as plain inverters. Every gate input now reaches
its gate one stage later on the stop side than on the start side, so both
windows leave the gates about one stage longer than at the shifters (sa2 and
pb3 at the NAND, sb1 and pa2 at the NOR). The tapers have four stages instead
of five, with EN fed from the NOR and ENB from the NAND, which removes one
stage in which the pulse can shrink. See "Gate driver skew and edges" for the
cell.

The table follows the window through the driver at ss_cold, 0.90 V, with
trim code 0 (scratch run of the window path with the cells of that fix, widths at
mid-rail).

.. list-table::
   :header-rows: 1

   * - Node
     - Width (ps)
   * - SR and PR
     - 196
   * - NAND inputs (sa2 rising to pb3 falling)
     - 234
   * - wb and w
     - 254 and 272
   * - e1, e2, e3
     - 245, 238, 229
   * - EN and ENB
     - 229 and 236

The window now reaches EN and ENB at every trim code. At ss_cold, 0.90 V,
codes 0 to 3 give 229, 285, 322 and 348 ps at EN, with 4.4 to 5.6 ps of skew.

These changes were tried before and did not carry a 200 ps window at
ss_cold, 0.90 V:

- A longer taper at fan-out 1.6 (seven stages). It shrank the window to
  108 ps at EN.
- Stronger cross-coupled pairs between the EN and ENB tapers.
- P to N ratios skewed in each stage so that the opening edge runs faster.
  The window became 35 ps longer at 0.90 V than at 1.32 V at tt and was
  still lost at ss_cold.
- Forming the window one stage before the last inverters, with level chains
  up to a large NAND and NOR. The window survived at every corner, but at
  ss_cold, 0.90 V, its edges were 35 to 40 ps and its skew 17 to 38 ps, and
  the driver took 250 to 330 uW.
- A set and reset driver, in which a latch on EN and ENB holds the state and
  short pulses from the start and stop levels switch it. At ss_cold, 0.90 V,
  pulses two level stages long overlapped the reset and pulses one stage long
  were runts, and the set driver kicked EN up to 1.55 V at tt, 1.32 V.

These were tried with the pairs removed:

- Windows narrowed to 200 to 215 ps at the gates (a smaller NAND pull-down
  and a larger NOR pull-down). The window at 1.32 V was centred, but at
  ss_cold, 0.90 V, EN or ENB collapsed again.
- A three-stage taper. It cut the latency by only about 110 ps at ss_cold,
  0.90 V, and the edges there grew to 51 to 65 ps.
- One NOR feeding a two-stage taper for EN and a three-stage taper for ENB.
  The skew was 29 to 96 ps, and the edges at tt, 0.90 V, were above 50 ps.
- A larger pair between w and wb (6/3 um). It lost the window at ss_cold,
  0.90 V.

Remaining failures
------------------

The edges at ss_cold, 0.90 V, are 32 to 35 ps against the limit of 30 ps.
Larger last stages (40/20 um behind 48/24 or 56/28 um) did not change them by
more than 1 ps, because the input edge of the last stage sets them. "Gate
driver skew and edges" gives the taper width that this corner needs.

At ss_cold the trim code cannot go below 0. After the resize for matching
(see "Window spread under mismatch at ss_cold") code 0 gives 217 ps at 1.32 V
and 242 ps at 0.90 V, inside the limits, and the longer window there keeps the
narrowest mismatch samples above 185 ps.
