Gated count high after holds
============================

With the enables at the rails (header PMOS at VRAIL, footer NMOS at VSS), the
gated count of 64 windows at tt, 0.90 V, was 13 against 9 for the continuous
run. When a window closed, the transmission gate froze the held node, but the
charge left on the stage's virtual rails kept driving the inverter's output
across. At the next window the gate joined the held node to that output and the
ring jumped ahead by a large part of a stage.

The enable devices were moved next to the output (clocked-inverter order), so
the output stops when the enables turn off and the virtual rail can no longer
reach it. The same stand-in run then gave an error of 0 to 1 toggle at tt 0.90,
1.2 and 1.32 V, and at ss_cold 0.90 V.
