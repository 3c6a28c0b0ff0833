TAP stuck at low rail
=====================

The first TAP stage was a gated inverter reading h2 into a node held by an
always-on weak keeper. At ss_cold, 0.90 V, one transition of h2 takes several
windows. In each window the reader moved its output part of the way, and in the
hold after it the keeper pulled it back, so TAP never toggled and the gated
count was 0. A stronger reader only moved the failure to a weaker corner.

The reader's output (tx) now holds like a ring node, with no keeper, and keeps
the progress of every window. It feeds a clocked latch that is transparent in
the window and holds between windows, so nothing after the ring switches during
a hold and no stage draws crowbar current from a mid-rail input. The latch's
input stage is sized to finish a flip within one window at ss_cold, 0.90 V.
