Match bench off the product's path
==================================

The first match bench passed the one-shot's pulse through a kit or2 and nor2
before the window shifter, so that the continuous reference could enter through
the same two cells. Those cells widened every gated window, and at tt, 0.90 V
the row measured a 261 ps window that the product alone never made. The
reference was also made 50 ps longer than 64 measured windows by a constant.

The match bench is now a command bench of two decks. The gated deck drives the
window shifters straight from the one-shot. The reference deck drives the start
shifter from kit cells and holds the stop shifter's input low, with the blocks
that both decks share placed first, because mismatch is drawn instance by
instance in netlist order. The reference's length was first 64 measured
windows corrected by the start shifter's rise and fall delays, which the gated
deck measures, and was run once more with its own error taken off when it was
more than 1 ps off. The bench prints that error as ``reference_error_ps``,
held to 3 ps by its own row.

That first guess missed by 65 ps at tt, 0.90 V and by 26 ps at 1.32 V, so every
reference ran twice: the whole start path (the kit buffer, the shifter and the
driver) lengthens a level at the gates by 137 ps at 0.90 V, where the
shifter's delays give 73 ps. How the rest splits between the buffer and the
driver was not measured. The bench now runs the reference deck once with a 2 ns level
and takes the difference between that level and its window at the gates off
64 measured windows; the full-length run then missed by 0.29 and 0.71 ps, so it
ran once (``signoff sim signoff/droop_probe.toml match --corner tt
--samples 0`` on commit f7ed394, schematic with the extracted core). A run
still more than 1 ps off runs once more as before.
