Window gate skew
================

A window NAND fed by SR and by PR through one inverter, with a mirror NOR for
ENB fed by PR and by SR through one inverter, opened EN and ENB one inverter
apart. The skew was 45 ps at tt, 1.11 V, and at 0.90 V the NOR's window became
a runt, since its opening edge came through the inverter and its stacked PMOS.
Weak cross-coupled inverters between the two gate outputs could not pull a
whole stage of delay.

The next driver passed each level through two inverter chains tied together
by cross-coupled pairs. The skew came within 3.1 ps, but the pairs fought
every transition and slowed the chains to 400 ps at ss_cold, 0.90 V, where
the window was lost (see "Window lost in the driver taper").

The driver now feeds each gate from plain chains of different length. The
NOR's start chain is one stage shorter than the NAND's, which makes up for
its slower stacked PMOS, and the width of its one stage (sb1, 2.1 um) splits
the opening skew between ss_cold and ff_hot. A single 4.5/2.25 um pair
between the gate outputs removes the rest. "Gate driver skew and edges" gives
the chains and the measured skew, 4.6 ps or less at every corner.
