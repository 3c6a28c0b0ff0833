Gate driver skew and edges
==========================

The gate driver takes the start level SR and the stop level PR from two
identical shifters and makes EN and ENB. A NAND of the start level and the
inverted stop level forms the window for ENB, and a NOR of the inverted start
level and the stop level forms it for EN. Two identical four-stage tapers of
fingered inverters then drive EN from the NOR and ENB from the NAND.

Each gate input passes a short chain of plain inverters.

.. list-table::
   :header-rows: 1

   * - Gate input
     - Chain
     - Stages
   * - NAND start (sa2)
     - 3/1.5, 10/5 um
     - 2
   * - NAND stop (pb3)
     - 4/2, 8/4, 12/6 um
     - 3
   * - NOR start (sb1)
     - 4.2/2.1 um
     - 1
   * - NOR stop (pa2)
     - 2.4/1.2, 10/5 um
     - 2

The stop input of each gate is one stage later than its start input, so both
windows leave the gates one stage longer than at the shifters. The NOR opens
through two PMOS in series, which is slower than the NAND's NMOS stack, so its
start input is one stage shorter than the NAND's and sa1 is the smaller
stage. The width of sb1 sets the opening skew and the width of the NOR's
closing NMOS (vn2) the closing skew. One cross-coupled pair of 9/4.5 um
inverters between w and wb removes what is left. The chains and gates are
twice the width that the skew alone needs, for matching (see "Window spread
under mismatch at ss_cold"). The chains and tapers carry
no other pairs, because pairs there slowed the chains to 400 ps at ss_cold,
0.90 V, and lost the window (see "Window lost in the driver taper").

The figures below come from the window bench on the schematic
(``signoff sim signoff/droop_probe.toml window``), with the extracted ring as
load and the trim code that the bench picks at 1.11 V.

.. list-table::
   :header-rows: 1

   * - Corner, VRAIL
     - Width at EN (ps)
     - Slowest 10-90% edge of EN and ENB (ps)
     - EN to ENB skew at 50% (ps)
   * - tt, 0.90 V
     - 202.3
     - 26.8
     - 2.1
   * - tt, 1.32 V
     - 180.3
     - 13.3
     - 1.9
   * - ss_cold, 0.90 V
     - 241.6
     - 33.8
     - 4.0
   * - ss_cold, 1.32 V
     - 216.8
     - 14.1
     - 2.2
   * - ff_hot, 0.90 V
     - 208.2
     - 22.0
     - 2.7
   * - ff_hot, 1.32 V
     - 189.2
     - 12.6
     - 0.8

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

The last stage therefore sits behind a larger stage, which gives it a short
input edge. The edges of 28 ps at ss_cold and 20 ps at tt and ff_hot need
about 290 um of transistor width in each taper, and the two tapers alone then
take about 250 uW at tt, 1.2 V and 100 MHz. The tapers use 12, 24, 48 and
32 um of PMOS (174 um of PMOS and NMOS in each taper), which meets 30 ps everywhere
except at ss_cold, 0.90 V. Larger last stages (40/20 um behind 48/24 or
56/28 um) moved that edge by 1 ps at most, and window gates of twice the
width moved it by 0.8 ps.

The power bench gives 295.4 uW for the channel at tt, 1.2 V and 100 MHz
(57.1 uW from VDDQ and 238.3 uW from VRAIL), against the limit of 300 uW.
The driver takes about 215 uW of it. Before the resize for matching the
channel took 250.2 uW, so the wider chains and gates cost about 42 uW, and
no wider taper fits under the limit.
