Enable charge on the held nodes
===============================

When a window closes, EN and ENB inject charge into every x and h node
through the enable devices and the transmission gates. The kick was measured
on one stage with its input held at each rail, its output loaded like a ring
stage and its enables driven through the kit inverters of the core bench,
60 ps either side of the closing edge of EN. With the first-cut sizes
(enables 1.4/2.0 um, gate 0.8/0.8 um) it was, at tt, 1.2 V:

======  ==========  ===========  ==========
Node    Held low    Held high    Mean
======  ==========  ===========  ==========
x       -200 mV     +97 mV       -51 mV
h       -61 mV      +40 mV       -11 mV
======  ==========  ===========  ==========

Most of the kick is channel charge of whichever device conducts, so it pushes
a held node toward its own rail and changes sign with the node. Matching gate
widths cannot remove that part. The mean is the part of fixed sign. It comes
from the NMOS side putting more charge on the node than the PMOS side, and
with the first-cut sizes it was negative at every corner (-19 to -55 mV on x,
-7 to -15 mV on h).

The PMOS enables were widened, the NMOS enables narrowed and the gate split
shifted until the mean was near zero. The inverter stages use 1.2/2.2 um
enables and a 0.78/0.82 um gate, the NAND stage 1.6/2.8 um. At tt, 1.2 V the
kicks are now -157/+153 mV on x (mean -2 mV) and -49/+49 mV on h (mean 0).
Over the three corners at 0.90, 1.2 and 1.32 V the mean on h stays within
4 mV. On x it stays within 6 mV at tt and ss_cold, but reaches +19 to +21 mV
at ff_hot, where the PMOS share grows. The h nodes, which drive the next
stage, were given priority.

The symmetric part is left. It is restored at the next opening edge. The core
bench's held_step_mv shows it: 288 mV for the first cut (schematic) and
159 mV for the drawn core at tt, 1.2 V.
