One-shot spread from the stop detector
======================================

The two-edge one-shot first drove its RC delay from an inverter and read the
delayed node with the first cut's detector, an inverter with a strong NMOS.
The start level left through its buffer one gate after the RC driver's input.
The window at the one-shot's outputs was 283 ps at ss_cold and 168 ps at
ff_hot with trim code 0, a ratio of 1.7, which four trim codes of 12% cannot
cover. R and C alone changed by 17% between the two corners. The rest came
from the detector, whose threshold moves with the NMOS threshold and with VDDQ, and
from the driver and detector delays, which the start path did not have.

The detector is now a balanced inverter, which switches near VDDQ/2 at every
corner, and the start path passes through copies of the RC driver and the
detector, so their delays cancel. With trim code 0 the window at the
one-shot's outputs is now 198 ps at ss_cold, 166 ps at tt and 137 ps at
ff_hot, and the bench picks codes 0, 1 and 2 for 213, 208 and 195 ps at EN at
1.11 V.
