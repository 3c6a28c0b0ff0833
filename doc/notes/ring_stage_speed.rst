Ring slower than planned
========================

A stage made of an inverter with header and footer enables and a transmission
gate measured about three plain inverter delays in ngspice at tt, 1.2 V. A
seven-stage ring ran at 0.59 GHz and a five-stage ring at 1.0 GHz, against the
plan's 2.1 to 2.4 GHz. Wider devices did not help, because the transmission gate
and the stacked enables scale their own load with their drive.

The ring was cut to three stages (the NAND and two inverter stages), the least
that oscillates. Above 0.8 um the transmission gate sets the stage delay, so it
stays at 0.8 um to keep EN and ENB light. The core now runs at 1.34 GHz at tt,
1.2 V (free-running, stand-in driver). It is more supply-sensitive than a plain
ring, about 10% per 60 mV near 1.32 V, so the 64-window count still rises by
about two counts a step. The plan's frequency band is not met; the rows that it
served (count_monotonic, gated_count_match) are measured directly by the steps
and match benches.
