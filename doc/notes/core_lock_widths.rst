Lock widths against the core
============================

The error model predicts where the ring locks: rail ranges over which the
phase advance a window stays near a fraction p/q of a period while the
nominal W/T still rises, so that the count stops following the rail. This note
records the check of the model's lock widths against the drawn core, made once
by ``make core-sweep`` at tt, and its misses.

What was run
------------

- ``signoff sim signoff/droop_probe.toml model --corner tt`` (the model's
  characterisation: extracted core, driver and shifters as schematics, 24
  phases a period in the block runs), then ``model/core_sweep.py`` on its
  folder: the extracted core with the schematic driver at 193 rails, 2 mV
  steps from 0.90 to 1.26 V and 5 mV steps to 1.32 V. Each run clears the ring
  with four windows as the channel does, counts 24 windows of the channel's
  width at the gates (the one-shot's window from the characterisation), 2 ns
  apart, and reads the phase from a closing free-running stretch of five
  periods. 95 CPU-minutes on 8 cores, 32 minutes of wall time beside other
  runs.
- The model's advance over the same 24 windows from the same starting phase,
  with the same mean width at the gates and no jitter, from the same
  characterisation.

Only 24 windows are counted from one starting phase, so a range that locks
slowly shows as a flattened slope rather than a flat one. The script names a
range locked where the advance moves by less than a fifth of the nominal W/T's
change from one rail to the next (``FLAT`` in the script). The same stored runs
were also read with that share at 0.35 and 0.5, by setting ``FLAT`` in a
Python session that called the script's ``locks`` on ``core_sweep.json``.

Results (tt, extracted core)
----------------------------

W/T runs from 0.129 at 0.90 V to 0.317 at 1.32 V, so the lock at 1/6 (the
window one stage delay long) lies inside the range and the one at 1/3 (two
stage delays) just above it. The gated-oscillator paper's evaluation section
places the locked ranges of a three-stage ring at these fractions.

.. list-table::
   :header-rows: 1

   * - Share of the nominal's change
     - Core: rails (V), mean advance
     - Model, error at the closing phase
     - Model, error at the opening phase (before the fix)
   * - 0.2 (the script's)
     - 0.976 to 0.990, 0.1665
     - 0.978 to 0.986, 0.1655
     - none
   * - 0.35
     - 0.972 to 0.990 and 0.992 to 0.998, 0.1663
     - 0.974 to 0.996, 0.1658
     - none
   * - 0.5
     - 0.972 to 0.990 and 0.992 to 1.000, 0.1664; 1.114 to 1.118, 0.2237
     - 0.972 to 0.998, 0.1658
     - 0.982 to 0.986, 0.1661

Over the whole sweep the model's advance a window follows the core's within
0.0007 period rms and 0.0042 at most (error at the closing phase), against
0.0058 at most with the error at the opening phase. Outside 0.96 to 1.01 V
the core stays within 0.0034 period of the nominal W/T and the model within
0.0026.

History of the run
------------------

- A first sweep used windows 50 ps wider than the channel's, so its locks
  fell at other rails, and the model, whose window error belongs to the
  channel's width, did not apply to it. It was not used.
- The first reading counted the whole periods from TAP's rises and left one
  period out at 170 of 193 rails, since the rise that belongs to a phase
  crossing late in the counted windows comes late. The whole periods now come
  from rounding against the nominal W/T; the core's advance lies within 0.006
  period a window of it, far inside the half period over 24 windows that
  rounding takes up.
- With the model's window error carried at the opening phase, the model
  missed the lock near 1/6: it locked over 4 mV at the 0.5 share where the
  core locked over 28 mV. The design note "Window error in the ring model"
  gives the cause (the tables of the three hold rails cancelled when
  interpolated) and the fix, and the table above gives both forms. The stored
  core runs were compared again with ``model/core_sweep.py FOLDER --again``
  after the fix, without running the core again.

Misses
------

- At the 0.35 share the core's range near 1/6 is 26 mV wide with a one-step
  break at 0.991 V, and the model's 22 mV; the model's range starts 2 mV
  higher and ends 2 mV lower.
- The core shows a short flat range at 1.114 to 1.118 V (advance 0.2237, near
  2/9) that the 24-window model does not. The model's 4096-window sweep has an
  insensitive range at 1.111 to 1.115 V at tt, so the 24 windows may be too
  few to show it; this was not run further.
- The sweep ran at tt only, from one starting phase, over 24 windows.
