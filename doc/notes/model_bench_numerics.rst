Model bench numerics
====================

The model bench took about 23 CPU-minutes a corner and ran seven times in CI
(three corners, three for its planted fault, once inside the steps bench).
Most of that time went into seven block runs of 24 phases each, integrated
with gear at a 5 ps largest step. The bench now takes 8 to 11 CPU-minutes at
tt, as the machine's speed goes (section "Still over budget"). This note gives what was changed, the runs that back each change and the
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

Readout, hold after it and window run
-------------------------------------

A readout's phase comes from its edges up to 1.2 periods after it opens, and
nothing after it is read, so the readout now lasts 1.4 periods (1.6 before)
and the hold after it 0.7 ns (1 ns before), which still lets RUN fall 0.6 ns
before the next clearing window. The window run stops at 7 ns after the
second window (it closes by 6.4 ns at ss_cold, 0.90 V), where it took the
mean of the second and third windows over 9 ns; the two differed by 0.1 ps
at most. TAP is loaded there by an inverter, as in the block runs, in place
of the counter: at tt, 0.90 V the window was the same to the last printed
digit (228.057 ps) without the counter, and the run took two thirds of the
time, on a core shared with other runs.

Both versions ran side by side at tt, each on three otherwise idle cores
(``taskset -c 2-4`` and ``5-7``), so that both saw the same machine:

=====================  =============================  ==================
Figure at tt           Before (commit e303c6f)        After
=====================  =============================  ==================
CPU time               665 s                          628 s
block run, 0.90 V      303.2 ns, 32980 time points    287.6 ns, 31420
model_voltage_error    2.839 mV                       2.834 mV
insensitive range      24.5 mV                        24.5 mV
window error (p-p)     39.87 ps                       40.08 ps
hold drift (max)       0.175 /us                      0.145 /us
=====================  =============================  ==================

The close tables moved by 0.00013, 0.00019 and 0.00031 period rms at 0.90,
1.11 and 1.32 V, against the tables' own rms of 0.0045 to 0.0050; the
windows by 0.11 ps at most; period, opening phase and lost rises not at all.
At the other corners, run at the same time on three cores each, the new
version gave model_voltage_error 2.552 mV at ss_cold and 2.745 mV at ff_hot,
against 2.703 and 2.738 mV in the clean-clone run of commit 2dcc7f7, and
with the planted fault on the model 4.087 mV at ff_hot against 4.122 mV: the
fault is still caught, by 0.087 mV.

A window that relays
--------------------

Each block starts from the cleared ring, so a clearing window, its hold and
a stretch of 1.3 to 2.3 periods come before every test window: about half of
a block's time. A version in which each readout is the next block's stretch
was run at tt. A block then advanced the ring by two periods and the golden
fraction (0.382), so that its closing phases would spread over the period
whatever the window errors added, and the drift run took eight blocks. Its
single block run at 0.90 V simulated 166.6 ns against 303.2 ns, and the
bench took 469 s and 441 s alone, against 661 s for the bench that clears
each block, alone on the same morning; but its figures moved far more than their noise:
model_voltage_error 1.701 mV against 2.839 mV, the widest insensitive range
10.5 mV against 24.5 mV, and the close tables by 0.0017 to 0.0064 period
rms. The single and pair runs then close at different phases, so the first
window's error had to be interpolated to the pair's phases, and that error
is not smooth: over 24 phases at tt it has a sixth harmonic (one per ring
edge) of 0.007 to 0.012 period, a ninth of up to 0.004 and a twelfth of up
to 0.003. At 0.90 V the phases also bunched in threes, because each block's
own error moved its advance near 3/8. The relay was dropped: the single and
pair tables can only be subtracted at the same closing phases, which a
stretch from the cleared ring sets within 0.002 period.

Still over budget
-----------------

The bench stays above the 6 CPU-minutes a corner that CI needs: 628 s, 10.5
CPU-minutes, at tt in the side-by-side run above. The time is in the seven
block runs, which the integration step, the phase count and the clearing of
each block hold where they are.

The CPU time of one bench moves with the machine: commit 2dcc7f7's bench took
466 s at tt on idle cores on the day it was measured, and the same benches
(commit e303c6f changes none of them) took 661 s alone and 665 s side by
side on this note's day, while the new version took 497 s alone and 628 s
side by side. A CPU figure here compares two versions only within one
side-by-side run.
