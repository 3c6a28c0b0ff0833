Window edges at ss_cold, attempt 1: larger last stages
======================================================

At ss_cold, VRAIL 0.90 V, the slowest 10-90% edge of EN and ENB at the ring's
gates was 32 to 35 ps against the specification's 30 ps, with tapers of 12,
24, 48 and 32 um of PMOS (NMOS half). Every other corner and rail end met
30 ps.

Change
------

The last stage of both tapers was made larger, 40/20 um behind a third stage
of 48/24 um and, in a second run, of 56/28 um, on the window bench at ss_cold
(``signoff sim signoff/droop_probe.toml window --corner ss_cold``, schematic
blocks and the extracted ring).

Result
------

The slowest edge moved by 1 ps at most. The row stayed missed.

Why it stopped
--------------

The last stage's output edge is set by its input edge, and that input edge
comes from a stage with edges of 70 to 100 ps at 0.90 V. A larger last stage
adds load to that stage and gains nothing. A fingered 40/20 um stage from an
ideal input edge gives 23 ps rise and 21 ps fall into the ring at ss_cold,
0.90 V, so the stage itself is not the limit. The next attempt therefore
widened the whole taper ("Window edges at ss_cold, attempt 2: wider tapers").
