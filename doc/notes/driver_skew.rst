Gate driver skew and edges
==========================

The gate driver takes the start level SR and the stop level PR from two
identical shifters and makes EN and ENB. Each level first passes two chains of
inverters, one of two and one of three stages, whose nodes are tied in pairs by
small cross-coupled inverters. The pairs lock the chains together, so that
every level is available in both polarities with edges that cross within a few
picoseconds. A NAND of the start level and the inverted stop level makes the
window for EN, and a NOR of the inverted start level and the stop level makes
it for ENB. The two gates are mirrors of each other, and a cross-coupled pair
between their outputs removes what is left of their skew. Two identical
five-stage tapers of fingered inverters then drive EN and ENB, with one more
cross-coupled pair after their first stage.

The figures below come from the window bench on the schematic
(``signoff sim signoff/droop_probe.toml window --corner CORNER``), with the
ring as load and the trim code that the bench picks at 1.11 V.

.. list-table::
   :header-rows: 1

   * - Corner, VRAIL
     - Slowest 10-90% edge of EN and ENB (ps)
     - EN to ENB skew at 50% (ps)
   * - tt, 0.90 V
     - 26.0
     - 3.1
   * - tt, 1.32 V
     - 13.4
     - 1.1
   * - ss_cold, 0.90 V
     - no window
     - no window
   * - ss_cold, 1.32 V
     - 14.2
     - 0.8
   * - ff_hot, 0.90 V
     - 21.5
     - 2.7
   * - ff_hot, 1.32 V
     - 12.4
     - 1.4

The first cut called a 34 ps fall and a 52 ps rise the kit's floor at ss_cold,
0.90 V. That figure came from one unfingered 16/8 um stage, and it is not a
floor. A fingered 40/20 um stage (ng 20/10) with an ideal input edge gives a
23 ps rise and a 21 ps fall into the ring at ss_cold, 0.90 V, and 25 and 22 ps
into a 25 fF capacitor. Behind a real taper the input edge of the last stage
sets the output edge, and at 0.90 V every inverter stage of fan-out 1.5 or more
has edges of 70 to 100 ps. The scratch runs below drove each taper from an
ideal edge into the ring at ss_cold, 0.90 V.

.. list-table::
   :header-rows: 1

   * - Taper, PMOS widths in um (NMOS half)
     - PMOS and NMOS width of one taper (um)
     - Rise and fall at EN (ps)
   * - 2.8, 7.1, 18, 27, 40 (fan-out 2.5, 2.5, 1.5, 1.5)
     - 142
     - 37.4, 38.2
   * - 3.4, 8.5, 21, 53, 80, 120
     - 430
     - 32.3, 31.6
   * - 4, 8, 16, 32, 64, 40
     - 246
     - 30.8, 28.5
   * - 5, 10, 20, 40, 80, 40
     - 292
     - 28.8, 27.2

The last stage therefore sits behind a larger stage (reverse taper), which
gives it a short input edge. The edges of 28 ps at ss_cold and 20 ps at tt
and ff_hot need about 290 um of transistor width in each taper, and the two
tapers alone then take about 250 uW at tt, 1.2 V and 100 MHz. The channel's
power limit of 300 uW leaves room for about 220 uW in the driver, so the
tapers use 6, 12, 24, 48 and 32 um of PMOS. That gives 26 ps at tt, 0.90 V and
21.5 ps at ff_hot, 0.90 V, inside the 30 ps limit but above the 20 ps design
target. The power bench then gives 281.8 uW for the channel at tt (54.2 uW
from VDDQ and 227.6 uW from VRAIL), against a budget of 195 uW. The 64/32 um version measured 24.1 and 20.0 ps there, at 257 uW for
the driver and about 335 uW for the channel.

Fan-out 2 is also the most that the tapers can take, because they carry the
window as a pulse. See "Window lost in the driver taper" for the pulse that
does not survive at ss_cold, 0.90 V.
