Model bench numerics
====================

The model bench took about 23 CPU-minutes a corner and ran seven times in CI
(three corners, three for its planted fault, once inside the steps bench).
Most of that time went into seven block runs of 24 phases each, integrated
with gear at a 5 ps largest step. The bench now takes about 9 CPU-minutes at
tt. This note gives what was changed, the runs that back each change and the
cuts that were tried and dropped. Every run here is
``signoff sim signoff/droop_probe.toml model`` or one deck of it, on the
extracted core with the other blocks as schematics.

Integration method and step
---------------------------

Single block runs at one rail were compared with a gear run at a 2 ps
largest step, as the rms of the per-window error over 24 phases, in periods:

========================  ===============  ============  ========
Method, largest step      Error rms diff   Period (ps)   CPU (s)
========================  ===============  ============  ========
gear, 2 ps (reference)    0                956.65
gear, 5 ps (before)       0.00117          957.10        104
trapezoidal, 10 ps        0.00106          957.09        63.6
trapezoidal, 20 ps        0.00089          958.71        43.8
========================  ===============  ============  ========

These are single runs at 1.11 V. Trapezoidal integration at 50 ps or 100 ps
stretched the period to 972 ps and 1011 ps. A tighter charge tolerance
(chgtol 1e-16) and trtol 1 cost more time and moved the events further.

At 1.32 V a 20 ps step was not good enough: its block run differed from gear
at 5 ps by 0.0045 period rms, and its closing phase by 0.0145 period, where a
10 ps step differed by 0.00063. A largest step of a 64th of the ring period
(10 ps at 1.32 V, 27 ps at 0.90 V) was also run through a whole corner. Its
tables at 0.90 V moved by 0.0017 to 0.0020 period rms against the 10 ps run,
about a quarter of the tables' own rms (0.007 to 0.008), so it was dropped.

Every ring run of the bench now uses the trapezoidal method at 10 ps. A
time-step failure is run again at 5 ps, then with gear at 5 ps, before the
run counts as failed.

Rail points
-----------

The free runs, which give the period, the opening phase and the slope, and
the window run stay at every 30 mV, fifteen points. Nine points (every 60 mV
and 1.11 V) gave the clean design's model_voltage_error at tt within 0.03 mV
of fifteen, but with the planted fault on the model (both enable tapers' last
stage at a quarter) they gave 3.21 mV (gear, 5 ps) and 3.40 mV (trapezoidal,
10 ps) at ff_hot against 4.12 mV from fifteen points. That fault locks the
ring within 30 mV of both ends of the rail range. Why the coarser points
lose it there was not analysed.

Phases over a period
--------------------

The block runs keep 24 phases. Taking every second or fourth phase of the
block tables of one characterisation at tt (gear, 5 ps) moved
model_voltage_error as follows:

========  ============================
Phases    model_voltage_error (mV rms)
========  ============================
24        2.75
12        2.28
6         0.23
========  ============================

In a second characterisation (trapezoidal, 20 ps), 12 phases at the outer
hold rails gave 2.73 mV from the even phases and 1.75 mV from the odd ones.
The tables are not resolved at 12 phases, and the model's figure would come
from the sampling, not from the ring.

Holds
-----

The channel holds the ring for 2 ns less its window. The block runs now hold
1 ns after each window, where the held nodes have settled and nothing else
moves, and the model adds the drift of the rest of the hold from the drift
run, whose second hold is 20 ns longer than the first. A clearing window
lasts 1.2 ring periods (1 ns at least) with a 0.9 ns hold, in place of a
fixed 2.5 ns.

The free runs last 9 ns. A 7 ns free run failed at ss_cold, 0.90 V, where
the 2.58 ns period left only two edges of one kind after the settling time.

Figures before and after
------------------------

=====================  ==================  ==================
Figure at tt           Before (gear 5 ps)  After (trap 10 ps)
=====================  ==================  ==================
model_voltage_error    2.752 mV            2.839 mV
insensitive range      25.0 mV             24.5 mV
window error (p-p)     39.73 ps            39.87 ps
hold drift (max)       0.063 /us           0.175 /us
CPU time               1383 s              549 s
=====================  ==================  ==================

The hold drift comes from the drift run alone and is noisier with the
shorter first hold. Over the rest of a hold (about 0.8 ns), 0.175 period a
microsecond is about 0.00014 period a window. With the planted fault on the
model, the error at ff_hot is 4.12 mV (4.29 mV before), so the fault is still
caught there.

In the clean-clone CI run of commit 9e7b5dd, model_voltage_error at ss_cold
and ff_hot was 2.70 and 2.74 mV, against 3.19 and 2.25 mV before, and the
widest insensitive range at ff_hot 25.5 mV against 20.5 mV. These moves are
larger than the one at tt and were not taken apart into the integration step
and the holds.

Still over budget
-----------------

The bench stays above the 6 CPU-minutes a corner that CI needs. The time is
in the seven block runs, which the integration step and the phase count
above hold where they are. Cutting the readout window (1.6 periods) or the
hold after it (1 ns) would save under a tenth and was not run.
