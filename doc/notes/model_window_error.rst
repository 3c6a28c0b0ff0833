Window error in the ring model
==============================

The error model advances the ring's phase over one period (six transitions)
once a window, as a circle map. Its per-window error came out wrong in the first
three forms of the characterisation runs, and the count rule of the first map
was wrong too. This note gives each failure, its cause and the fix, with the
runs that showed it (``signoff sim signoff/droop_probe.toml model --corner tt``
and the steps bench at tt, extracted core, other blocks as schematics).

Hold error between free-running stretches
-----------------------------------------

The first runs closed a free-running stretch at a chosen phase, held it for
1.8 ns and read the phase of the next stretch. This hold error reached 40 ps
peak to peak at tt, 0.90 V, against the plan's budget of about 3 ps, and the
map built from it locked over 29 mV near 0.975 V (the window one stage delay
long). It also left the model's 64-window counts one above the transistors' at
most rail steps.

Cause: the channel's window (200 to 230 ps) is shorter than one stage delay at
the low rail, so the ring never settles inside it. A hold after a long stretch
does not show what a short window does to the held nodes.

Fix: the runs now measure windows of the channel's own width at the gates.

A sequence of windows and stretches
-----------------------------------

The second form ran, in one transient, a stretch, one window of the channel's
width, the next stretch and so on, with the stretch lengths chosen to step the
phase by 1/24 of a period. The closing phases did not step. At 0.90 V all 24
windows opened at phase 0.63 to 0.64, and at 1.11 and 1.32 V they bunched in
three groups.

Cause: the windows' own errors pulled the sequence onto a few phases, the
same locking that the model is meant to find.

Fix: every measured window now follows a stretch that starts from the cleared
ring, so its phase is set by the stretch length alone (block runs).

Windows after a long stretch
----------------------------

The third form measured one window after a stretch from the cleared ring. The
model's 64-window counts at tt were still one or two above the transistors'.

Cause: a window that follows a stretch starts from a ring that ran long enough
to settle, which the channel's windows never do.

Fix: each block now runs two windows of the channel's width after the stretch.
The first leaves the ring held as the channel leaves it. The error of the
second, against the phase at which it opens, is the one the model takes.
Every window opens at the phase where the one before it closed, so timing
gives the opening and closing errors as one sum against the opening phase. The
model first carried that sum as e_open, with e_close zero (see below).

TAP rises in the jumps
----------------------

The first map counted a TAP rise for every forward jump over phase 0 at a
window edge, and a second rise after every backward jump. With the measured
errors this gave counts of 831 and 994 among neighbours near 1220 and 830,
and rail errors up to 213 mV (tt) and 89 mV (ff_hot) after calibration.

Cause: a phase that jumps back over 0 and runs forward again was counted
twice, and near a lock the map repeats such a step in every few windows.

Fix: the count is the number of whole periods between the first and the last
phase of the record, which is what the counter holds after many windows. The
calibrated error fell to 1.2 mV rms at tt and 1.0 mV at ff_hot.

Error carried at the opening phase
----------------------------------

With the sum carried as e_open, the model locked over 8 mV near 0.98 V at tt,
where the window is one stage delay long (W/T = 1/6), and the drawn core, run
alone over 24 windows of the channel's width at 193 rails (``make
core-sweep``), locked over about 26 mV (design note "Lock widths against the
core"). The block runs themselves held the answer: the sixth harmonic of the
measured error, which sets that lock, was 0.0052, 0.0058 and 0.0046 period at
0.90, 1.11 and 1.32 V, but its phase against the opening phase was 169, 9 and
-144 degrees. Between two hold rails the model interpolates the tables, and at
0.98 V the two tables cancelled to 0.0014 period.

Cause: the error belongs to the closing edge. Against the closing phase (the
opening phase plus W/T) the sixth harmonic lies at 246, 251 and 253 degrees at
the three rails, and the first and second harmonics agree as well; against
the opening phase each harmonic k turns by 360 k W/T degrees from one rail to
the next, and W/T moves from 0.13 to 0.32 over the rail range.

Fix: the measured sum is carried as e_close, at the opening phase plus W/T,
with e_open zero, and the block runs take 24 phases over a period instead of
12, since 12 samples hold the sixth harmonic only at its Nyquist rate (at tt
the three rails' sixth-harmonic phases spread over 96 degrees with 12 phases
and 7 degrees with 24). The model's lock near 1/6 then spans 0.974 to 0.996 V
against the core's 0.972 to 0.998 V (the advance rising at under 0.35 of the
nominal's slope), its advance a window follows the core's within 0.0007
period rms over the sweep, and the calibrated error at tt rose from 0.94 to
2.75 mV rms, with the widest insensitive range at 25 mV (the model's
readers in a Python session on the stored runs of ``signoff sim
signoff/droop_probe.toml model --corner tt`` with 24 phases). The block runs
now take about 23 CPU-minutes a corner against 13 to 15 before.

Count one above the transistors
-------------------------------

Up to commit a0eff54 the model's 64-window counts at tt stood one above the
steps bench's at six of the eight rail steps and two above at 1.32 V (8, 10,
12, 13, 15, 17, 19, 21 against 8, 9, 11, 12, 14, 16, 18, 19, in the clean-clone
CI run on commit 78f84fc and after). An earlier bench run of 64 windows from
bench sources had counted 9 at 0.96 V and 20 at 1.32 V, and this note put the
gap down to the one-shot's windows running the ring for less time than bench
windows and to the two-window blocks leaving the model about 0.004 period a
window ahead. Neither held up. The runs below were made on the sources of
commit f7ed394 at tt (extracted core, other blocks as schematics), with the
model bench's own deck (``benches/model_phase.sp``) and its tables from
``signoff sim signoff/droop_probe.toml model steps --corner tt``, in a Python
session:

- 64 windows of the channel's width from bench sources, 2 ns apart, after
  four clearing windows, counted 9 at 0.96 V and 20 at 1.32 V, as before, and
  the same 9 and 20 with 1 ns holds. The steps bench, whose windows come from
  the one-shot, counted 9 and 19. Neither the hold nor the one-shot's path
  makes the gap at 0.96 V.
- A stretch from the cleared ring, then N windows of the channel's width, then
  a readout, at six phases and 0.96 V: after 16 windows the error averaged
  +0.0017 to +0.0024 period a window (after 1 window, +0.005 to +0.019). The
  model's own mean error over its 64 windows at 0.96 V is +0.0017 period. The
  map's advance a window is right.
- The window after which each TAP rise came: at 0.96 V, from bench sources,
  the transistors rose after windows 9, 15, 21, 28, 34, 41, 47, 54 and 60; the
  model's phase crossed a whole period after windows 3, 9, 16, 22, 28, 35, 41,
  47, 54 and 60. Every rise after the first agrees within one window, and the
  model's first has no rise in the transistors. At 1.32 V the model's first
  crossing, after window 2, has none either.

Cause: the clearing windows leave TAP high (0.958 V when the first counted
window opens at VRAIL 0.96 V, and high at 0.90 and 1.32 V as well), while the
ring's opening phase from the cleared ring, 0.60 to 0.61 period, is one at
which a free-running TAP is low, since phase 0 is a TAP rise. The first
crossing of phase 0 finds TAP already high and makes no rise; from the next
fall on, TAP follows the ring. In the free runs of that characterisation the
ring made two TAP rises where its phase crossed 0 three times, at all 15 rail
points. A loss of 0.015 period a window, which brought all eight counts to the
transistors' on the model alone, stood in for this lost rise.

Fix: each free run now counts the TAP rises after the last clearing window up
to half a period past the third crossing of phase 0, and the
characterisation keeps the shortfall (``rises_lost``, 0 or 1) at each rail
point; the model's count from the cleared ring starts that much lower, with
the nearest rail point's finding. The calibration takes up a constant count,
so model_voltage_error and the insensitive ranges do not move (2.839 mV rms
and 24.5 mV at tt, before and after). The counts at tt are now 7, 9, 11, 12,
14, 16, 18 and 20 against the transistors' 8, 9, 11, 12, 14, 16, 18 and 19, and
model_diff_counts is 1 (``signoff sim signoff/droop_probe.toml model steps
--corner tt`` with the fix, one lost rise at each of the 15 rail points). The
two steps still a count apart are those where the model's phase after 64
windows lies within 0.006 period of a whole period (8.994 periods at 0.90 V and
21.004 at 1.32 V from the opening), so that an error of 0.0001 period a window
decides the count. At 1.32 V the steps bench's ring also ends one rise short
of the bench-source run, whose last rise came after its last window; how far
apart the two rings end was not measured.

Planted faults on the model
---------------------------

A planted circuit fault is meant to move a figure of the model until a row
fails. Five sizing slips were run against a copy of the tree, the ring slips
drawn and extracted like the product (``signoff sim signoff/droop_probe.toml
model`` at tt, and at ff_hot for the fourth, the one-shot slip through the
steps and window benches at tt):

.. list-table::
   :header-rows: 1

   * - Slip
     - What moved
     - Calibrated error (mV rms)
   * - stage 1 transmission-gate NMOS at 1.56 um for 0.78 um
     - widest insensitive range 10.5 mV
     - 0.91 at tt
   * - stage 1 transmission-gate PMOS at 0.15 um for 0.82 um
     - widest insensitive range 11 mV
     - 0.96 at tt
   * - ENB taper's last NMOS at 1.6 um for 16 um
     - window error -0.07 to -0.25 periods, mostly a shorter window
     - 0.99 at tt
   * - stage 1 transmission gate at 0.15 um on both devices
     - widest insensitive range 8 and 12.5 mV
     - 0.76 at tt, 0.87 at ff_hot
   * - one-shot RC discharge NMOS at 0.2 um for 2 um
     - model_diff_counts 1 at tt (2 in the clean design)
     - not run
   * - stage 1's pull-up stack in the other order, its ENB device at the
       rail (24 phases, errors still carried at the opening phase)
     - period 0.7% shorter, first harmonic of the window error 0.0035 to
       0.0050 period against 0.0012 to 0.0024; model_diff_counts 1 at tt
     - 0.91 at tt

   * - both enable tapers' last stage at a quarter (24 phases, error at the
       closing phase; the planted fault)
     - the ring runs about 0.01 period less a window; insensitive ranges at
       0.900 to 0.917 V and 1.291 to 1.316 V at ff_hot
     - 3.31 at tt, 1.38 at ss_cold, **4.29 at ff_hot** (clean: 2.75, 3.19 and
       2.25)
   * - both enable tapers' last stage at an eighth (same model)
     - 
     - 2.10 at tt; other corners not run

None of the first six slips failed a row; the first five ran with 12 phases and the errors
carried at the opening phase. The per-corner calibration takes up a change of
the mean window. Only the ENB slip made the phase-dependent part of the error
much larger: its third harmonic reached 0.028 to 0.029 period at the three
rails against about 0.003 in the clean design, because the late ENB holds back
the rising transitions that are under way when a window opens and not the
falling ones. A third harmonic locks the ring where W/T is near 1/3, and with
that slip W/T runs only from 0.12 to 0.28 over the rail range, so none of its
locks falls inside it. A slip that fails the error row has to raise the fourth
to sixth harmonics, the ones whose locks (W/T of 1/4 to 1/6) lie inside the
range, to several times their clean size.

After the error was moved to the closing phase and the block runs to 24
phases, the model's calibrated error of the clean design rose to 2.25 to
3.19 mV rms, and a slip that moves the ring's locks to the ends of the rail
range is enough: with both tapers' last stage at a quarter the error at ff_hot
is 4.29 mV rms, and that slip is the planted fault on the model
(``tests/faults/gate_driver_last_stage_quarter.patch``, failing
model_voltage_error). The error does not grow with the slip's size: at an
eighth it was lower at tt than at a quarter, and at a quarter it fell at
ss_cold. The figures of this section come from ``signoff sim
signoff/droop_probe.toml model --corner C`` on a copy of the tree with the
slip, against the same runs of the clean tree.
