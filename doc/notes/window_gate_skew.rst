Window gate skew
================

A window NAND fed by SR and by PR through one inverter, with a mirror NOR for
ENB fed by PR and by SR through one inverter, opened EN and ENB one inverter
apart. The skew was 45 ps at tt, 1.11 V, and at 0.90 V the NOR's window became
a runt, since its opening edge came through the inverter and its stacked PMOS.
Weak cross-coupled inverters between the two gate outputs could not pull a
whole stage of delay.

Each level now passes two inverter chains of two and three stages, tied
together by cross-coupled pairs, so that the start level and its complement
(and the same for the stop level) change close together. The three-stage
chain still leads by 8 ps at tt, 1.32 V, and by up to 40 ps at ss_cold,
0.90 V. The NOR's stacked PMOS, twice the width of the NAND's stacked NMOS,
are slower by about as much, so the two gate outputs cross within 15 ps, and
the cross-coupled pairs after the gates pull EN and ENB the rest of the way.
The skew at EN and ENB is now 3.1 ps or less at every corner where the window
reaches the ring.
