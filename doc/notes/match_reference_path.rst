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
instance in netlist order. The reference's length starts from 64 measured
windows corrected by the start shifter's rise and fall delays, which the gated
deck measures, and is run once more with its own error taken off when it is
more than 1 ps off. The bench prints that error as ``reference_error_ps``,
held to 3 ps by its own row.
