Counter keepers and hold
========================

Three faults were found in the first TSPC toggle flop, one after another.

An NMOS keeper on the low precharge node y, gated from the output, fought the
evaluation edge. y sagged, the output fell slowly and the counter miscounted at
tt and at ss_cold, 0.90 V. A keeper on x shared the footer node and made a
static path during precharge. Both keepers were removed.

The output node drove the next flop's clock and the keeper gates directly, so it
fell slowly and coupled back onto the floating y. A buffer now drives the next
clock and the output latch, and Q is taken from it.

Without keepers, a low y pushed to about 0.36 V by that coupling drifted up
through PMOS leakage and lost the count in a 1 us hold at ff_hot (100 ns holds
passed). Off-state NMOS leakers on y and x hold it now. They also raised the
highest toggle rate at ss_cold, 0.90 V, from about 0.6 to 0.8 GHz.
