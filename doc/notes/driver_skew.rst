Gate driver skew and edges
==========================

The first driver put its always-on transmission gate at the output, where it saw
the full last-stage load. That gave 30 ps of EN to ENB skew and edges of 40 ps
or more. The transmission gate now sits at the input of the ENB branch, behind
an input buffer. Early stages skewed for equal skew slowed the opening edge by
57 ps at 0.90 V, and resizing them brought opening and closing delays within
about 8 ps from 0.90 to 1.2 V.

A single inverter with an ideal 5 ps input into 25 fF at ss_cold, 0.90 V, gives
at best a 34 ps fall and a 52 ps rise (NMOS 8 um, PMOS 16 um). The 30 ps limit
on window edges is therefore out of reach at ss_cold, 0.90 V, with the ring's
present load on EN and ENB, as the plan's review expected. A lighter ring input
or the two-edge window are the ways left.
