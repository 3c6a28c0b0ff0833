Window spread under mismatch at ss_cold
=======================================

At ss_cold, VRAIL 0.90 V, 21 of 30 fixed-seed mismatch samples met
gated_count_match. The windows at EN spread from 148 to 312 ps. Five samples
opened no window at all, and in others ENB was a runt of under 50 ps while EN
was whole. Every sample whose gated count was 0 had a window under 165 ps at
EN or a runt at ENB, so the ring stalled. A longer clear, with twelve clearing
windows in place of four, left those four samples at a gated count of 0, so
the clear was not the cause.

The spread comes from the path between the shifters and the window gates. The
window at the shifter outputs (SR rising to PR rising) spread by only 7 to
8 ps (sigma), but at EN and ENB it spread by 30 to 60 ps. In the slow corner
at 0.90 V the level chains have edges of 100 ps or more, so a threshold
offset of one chain stage moves a window edge by the offset over the input
slope. A run that shifted the gate of one device at a time by its own
threshold sigma (taken as 5 mV um over the root of its area) ranked the
devices, on a driver whose chains and gates were already twice as wide. The first NMOS of each level chain (pa1n, sa1n and pb1n, 1.2 to
2 um) moved the window by 10 to 26 ps each, the shifter's output pull-ups
(1.3 and 1 um) by 8 to 15 ps, and the one-shot's stop detector NMOS (1 um)
by 13 to 18 ps. The taper stages moved it by less than 5 ps.

Fix
---

- The gate driver's level chains, its NAND and NOR and the pair between w and
  wb are twice as wide, and the NOR's closing NMOS (vn2) is 8 um against
  7 um for vn1, which holds the skew within 4.5 ps at every corner.
- The shifter's rising pull-ups are wider (3.2 um and 2.5 um), so SR and PR
  rise faster into the chains.
- The one-shot's stop detector and its copy in the start path have 2 um NMOS
  and 4 um PMOS.
- The timing resistor is 5.2 um long, against 5.5 um, because the stronger
  gates keep more of the window at ss_cold, 0.90 V. The trim rule then picks
  code 0 at tt and ss_cold and code 2 at ff_hot.

The match bench at ss_cold with 30 samples (``signoff sim
signoff/droop_probe.toml match --corner ss_cold --samples 30`` at reltol
1e-4, schematic blocks and the extracted ring) gave 30 of 30 samples within 2 toggles. The
windows spread from 188 to 271 ps (sigma 16.7 ps) and the largest count error
was 2. The power bench then gave 295 uW at tt, 1.2 V and 100 MHz at delay
code 16, the one code that it ran, against the limit of 300 uW, so the driver
had no room left to grow.

Attempts
--------

The attempts below were run on a short Monte Carlo deck of the window path
alone (one-shot, three shifters, the gate driver and the extracted ring as
load) at ss_cold, 0.90 V, trim code 0, with 12 or 16 samples.

.. list-table::
   :header-rows: 1

   * - Change
     - Window at EN, mean and sigma (ps)
     - Result
   * - Driver as before
     - 263, 30 (9 of 12 windows found at EN, 11 at ENB)
     - runts and lost windows
   * - Pair between w and wb removed
     - 316, 38
     - EN and ENB windows 90 ps apart at nominal
   * - Level chains three times as wide
     - 240, 35
     - one sample lost EN
   * - Chains, gates and pair twice as wide
     - 262, 27
     - no runts, but 262 ps at nominal, over 250 ps
   * - The same with a 4.7 um resistor and vn2 at 8 um
     - 226, 31
     - one runt at ENB in 16 samples
   * - First chain NMOS two to three times as wide with the earlier gates,
       faster shifter output, larger detectors
     - 180 at nominal
     - skew of 62 ps at nominal
   * - Chains, gates and pair twice as wide, faster shifter output, larger
       detectors, 4.7 um resistor
     - 222, 29
     - no runts; the narrowest windows near 160 ps
   * - The same with the first chain stages 1.5 to 3 times wider again
     - no window at nominal
     - rejected
   * - Chains, gates and pair twice as wide, faster shifter output, larger
       detectors, 5.2 um resistor (the fix above)
     - 233 at nominal, 188 to 271 over the samples
     - 30 of 30
