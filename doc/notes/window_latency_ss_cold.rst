Window latency at ss_cold
=========================

The window bench clocks the one-shot every 2 ns from 1 ns on. It measures the
third window at EN and ENB and checks that the fourth one opens 2 ns later.
It stopped at 8 ns, so the path from a clock edge to EN and ENB at 50% had to
take less than 1 ns.

At ss_cold, 0.90 V, SR rises 530 ps after the clock edge, so the gate driver
has about 470 ps left. The driver takes 715 ps there from SR to EN. Its
third window was clean (229 ps wide, edges 34.6 ps, skew 4.6 ps), but the
fourth one opened at 8.24 ns, so the bench reported no window.

.. list-table::
   :header-rows: 1

   * - Corner, VRAIL
     - SR to EN at 50% (ps)
     - Third window opens at EN (ns)
   * - tt, 0.90 V
     - 492
     - 5.84
   * - ss_cold, 0.90 V
     - 715
     - 6.24
   * - ss_cold, 1.32 V
     - 237
     - 5.73
   * - ff_hot, 0.90 V
     - 352
     - 5.61

At ss_cold, 0.90 V, two inverters from SR alone take 265 ps, because the
shifter output has slow edges, and each taper stage takes 70 to 100 ps. A
driver of 470 ps would need about four stages from SR to EN, and the tried
versions of that (a three-stage taper, or one NOR with two taper stages) gave
edges of 50 to 65 ps. The latency itself bears on no row, so the bench now
runs to 10 ns, and the window at ss_cold, 0.90 V, is measured. The chain
bench prints the CLKD-to-CNT delays that follow from it.
