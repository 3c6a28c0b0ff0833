Window lost in the driver taper
===============================

With the window formed at the head of the gate driver, it still travels as a
pulse of about 200 ps through the window gate and five taper stages. At
ss_cold, 0.90 V, each of those stages has edges of 80 to 120 ps, so a node has
not settled when the closing edge reaches it. The closing edge then arrives
early at every stage, the pulse shrinks a little more at each one, and below
a width of about 240 ps at the shifters it collapses before EN. The trim code
chosen at 1.11 V gives 199 ps at the shifters at ss_cold, so the window bench
finds no window at EN there. At tt, 0.90 V, trim code 0 (167 ps at the
shifters) already shrinks to 114 ps at EN, while the chosen code (194 ps)
passes at 205 ps, so the margin there is small as well.

The table gives the window at the shifters and at EN for each trim code at
ss_cold, 0.90 V (scratch runs of the window path with the final cells).

.. list-table::
   :header-rows: 1

   * - Trim code
     - Window at SR and PR (ps)
     - Window at EN (ps)
   * - 0
     - 199
     - none
   * - 1
     - 225
     - none (196 ps at ENB)
   * - 2
     - 254
     - 251
   * - 3
     - 278
     - 292

A taper at fan-out 2.5 made the window at tt 60 ps shorter at 0.90 V than at
1.32 V, so the tapers run at fan-out 2. These changes were tried and did not carry a 200 ps window at
ss_cold, 0.90 V:

- A longer taper at fan-out 1.6 (seven stages). It shrank the window to
  108 ps at EN.
- Stronger cross-coupled pairs between the EN and ENB tapers.
- P to N ratios skewed in each stage so that the opening edge runs faster,
  which made the window 35 ps longer at 0.90 V than at 1.32 V at tt and
  still lost it at ss_cold.
- Forming the window one stage before the last inverters, with level chains
  up to a large NAND and NOR. The window then survived at every corner, but
  at ss_cold, 0.90 V, its edges were 35 to 40 ps and its skew 17 to 38 ps,
  and the driver took 250 to 330 uW.
- A set and reset driver, in which a latch on EN and ENB holds the state and
  short pulses from the start and stop levels switch it. At ss_cold, 0.90 V,
  pulses two level stages long overlapped the reset and pulses one stage long
  were runts, and the set driver that turns off after its pulse kicked EN up
  to 1.55 V at tt, 1.32 V.

This failure is not fixed yet. A fix must keep the window from
travelling as a pulse through stages that are slow at that corner, or must
lighten the load on EN and ENB so that the taper can be shorter.
