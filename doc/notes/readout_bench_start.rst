Readout bench operating point
=============================

At ss_cold, 0.90 V, the readout bench's operating point failed with "timestep
too small", and every figure read 0. The supplies now ramp from 0 V with
``uic``, and measurements start after the ramp. The bench prints 99 (or 1e6)
where it has no data, so a missing figure cannot pass.
