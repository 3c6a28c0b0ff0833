Transmission gates at VRAIL 0.90 V
==================================

The first two-edge driver made ENB from the window through an always-on
transmission gate in place of the first inverter of the EN taper, as the first
cut did. At 0.90 V both devices of the gate are barely on near mid-rail,
since each threshold is close to half the rail. The gate passed edges of
200 to 250 ps, and the ENB taper lost the window at tt and ss_cold, 0.90 V,
while EN still had it.

The driver uses no transmission gate on the rail now. Both polarities come
from pairs of inverter chains, one stage apart, whose nodes are locked by
small cross-coupled inverters.
