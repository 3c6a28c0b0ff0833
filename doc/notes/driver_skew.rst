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
floor. Behind a real taper the input edge of the last stage sets the output
edge, and at 0.90 V every inverter stage of fan-out 1.5 or more has edges of
70 to 100 ps. The last stage therefore sits behind a larger stage, which gives
it a short input edge. The tapers use 12, 24, 48 and 32 um of PMOS (174 um of
PMOS and NMOS in each taper), which meets 30 ps everywhere except at ss_cold,
0.90 V. Three attempts to close that point are recorded on their own: larger
last stages, wider tapers and window gates twice as wide ("Window edges at
ss_cold, attempt 1", "attempt 2" and "attempt 3").

The power bench gave 295.4 uW for the channel at tt, 1.2 V and 100 MHz at
delay code 16, the one code that it then ran (57.1 uW from VDDQ and 238.3 uW
from VRAIL), against the limit of 300 uW.
The driver takes about 215 uW of it. Before the resize for matching the
channel took 250.2 uW, so the wider chains and gates cost about 42 uW, and
no wider taper fits under the limit.
