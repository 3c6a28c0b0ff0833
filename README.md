# orgate-droop-probe

A supply-noise waveform sampler for the core rail (VRAIL, 0.90 to 1.32 V) of a
processor on IHP SG13G2, built from sg13_lv MOS. A gated ring oscillator runs
only inside a window of about 200 ps and holds its phase between windows, so
repeated windows at one clock phase turn the rail voltage at that instant into a
toggle count. A delay line picks the clock phase, and a SystemVerilog sequencer
counts bursts of N windows and steps the phase. The window crosses into the
rail domain as two levels, a start level S and a stop level P that follows it
by the trimmed window, and the gate driver forms the window from them on the
rail, so that no narrow pulse crosses the shifters. The quiet domain (VDDQ) runs at
1.08 to 1.32 V, from -20 to 100 C.

```
            VDDQ                                                |  VRAIL
CLK --> delay_line --CLKD--> one_shot --S/SB--> level_shifter (start) --SR--+
 |        ^ POL, D[4:0], CKE   ^ ARM    --P/PB--> level_shifter (stop)  --PR--+--> gate_driver --EN/ENB--> gated_ring
 |        |                    | TRIM[1:0]                                 |                               ^ RUN | TAP
 |        |                    |   RUNQ/RUNQB --> level_shifter (run) --------------------------------------+     v
 +--> sequencer (RTL) <----CNT[3:0]---- schmitt_buf x4 <----Q[3:0]---- tspc_counter <-----------------------------+
```

## Results

The figures below come from a clean-clone run of `bash .ci/run` (8 cores,
alone) on 2026-12-26 on commit 8214a02 (`signoff run signoff/gated_ring.toml`
and `signoff run signoff/droop_probe.toml`), which ended SIGNOFF PASS for
gated_ring and SIGNOFF OPEN for droop_probe, with window_edges and the three
window_slope rows open. Later commits changed only documents, the wording of
the pending rows and the delay_range row's about text. The gated ring core is
the extracted layout (capacitance only) in every bench; every other block is its
schematic, with junction areas and estimated wire loads. The model rows come
from the error model, built at each corner from block runs of that extracted
core with the schematic driver and shifters; the flow rows from the kit's
stock OpenROAD flow on the sequencer. Each row is measured at tt (27 C),
ss_cold (-20 C, VDDQ 1.08 V) and ff_hot (100 C, VDDQ 1.32 V) unless it says
otherwise, and is given as VRAIL 0.90 V / 1.32 V where it has both rail ends.
The trim code is the one whose window is nearest 200 ps at VRAIL 1.11 V: the
window bench picks 0 at tt, 0 at ss_cold and 2 at ff_hot. At tt the codes 0
and 1 lie almost equally far from 200 ps, and the match, steps and model
benches, which measure an earlier window, pick 1.

| Row (figure) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gated_count_match (match.count_error) | at most 2 toggles | 1 / 0 | 1 / 0 | 0 / 0 | met |
| count_match_mismatch (match.within_2), ss_cold, 0.90 V, 30 samples | at least 0.96 | | 1.00 (30 of 30) | | met |
| count_monotonic (steps.min_rise_counts), tt | at least 1 count | 1 (8, 9, 11, 12, 14, 16, 18, 19) | | | met |
| window_width (window.width_ps) | 150 to 250 ps | 202.3 / 180.3 | 241.6 / 216.8 | 208.2 / 189.2 | met |
| window_edges (window.edge_ps) | at most 30 ps | 26.8 / 13.3 | 33.8 / 14.1 | 22.0 / 12.6 | not met on slow transistors at 0.90 V |
| power (power.total_uw), tt, 1.2 V, 100 MHz, largest of delay codes 16, 31 and 63 | at most 300 uW | 298.3 at code 63 (VDDQ 59.6, VRAIL 238.6); 297.9 at code 31, 292.5 at code 16 | | | met |
| model_voltage_error (model.verr_rms_mv), model, 4096 windows | at most 4 mV rms | 2.83 | 2.55 | 2.75 | met |
| model_agreement (steps.model_diff_counts), tt | at most 2 counts | 1 (model 7, 9, 11, 12, 14, 16, 18, 20) | | | met |
| insensitive_range (model.insens_max_mv), model, stretch | at most 5 mV | 24.5 | 20.5 | 25.5 | printed only (missed) |
| hold_1us (hold.count_shift) at 100 C, stretch | at most 1 count | 0 | 0 | 0 | printed only (met) |
| function_typical (chain.count_error), tt | at most 2 toggles | 0 / 0 | | | met |
| function_readout (chain.readout_error) | 0 counts | 0 / 0 | 0 / 0 | 0 / 0 | met |
| startup (startup.count_error), both supply orders | at most 2 toggles | 0, 0 | 1, 0 | 0, 0 | met |
| sequencer_bench (seq_bench.failures), Icarus | 0 | 0 | | | met |
| sequencer_reset (seq_bench.reset_unknown_bits), Icarus | 0 | 0 | | | met |
| flow_clock (flow.clock_period_ns), flow | at most 2.0 ns | 2.000 | | | met |
| flow_setup_slack (flow.setup_slack_ns), flow, slow and fast with 5% derate | at least 0 ns | 0.000 | | | met |
| flow_hold_slack (flow.hold_slack_ns), flow, slow and fast with 5% derate | at least 0 ns | 0.011 | | | met |
| flow_route_violations (flow.route_violations), flow | 0 | 0 | | | met |
| core_count_match (core.count_error), gated_ring.toml, extracted core | at most 2 toggles | 1 / 0 | 1 / 1 | 0 / 1 | met |
| reference_length (own row, match.reference_error_ps) | -3 to 3 ps | 0.29 / 0.71 | 0.15 / 0.02 | -0.03 / 0.71 | met |
| rail_step_match (own row, rail_step.count_error) | at most 2 toggles | 2 | 0 | 2 | met |
| second_burst_match (own row, second_burst.count_error), tt, from three held edges | at most 2 toggles | 0 / 0 | | | met |
| window_slope (own rows, window_slope.slope_ps_per_mv), 0.25 mV/ps ramps | at most 0.25, 0.36 and 0.17 ps/mV | 0.545 | 0.812 | 0.358 | open at every corner |
| delay_step (own row, delay_line.step_min_ps) | at least 1 ps | 46.2 | 65.0 | 37.3 | met |
| delay_range (own row, delay_line.range_ps) | at least 1000 ps | 1656 | 2709 | 1275 | met |

The model bench also prints, as estimates
without a row, the spread of the window error over the ring's phase (40.1,
43.6 and 24.4 ps at tt, ss_cold and ff_hot), the hold drift (at most 0.145,
0.095 and 0.295 period a microsecond) and the jitter of one window (0.00076,
0.00068 and 0.00086 period). The flow prints the sequencer's power at 100 MHz
as an estimate without a row: 1444 uW with both clocks running ungated, far
over the architecture's 40 uW budget, beside the channel's 298 uW; and its
standard-cell area, 12434 um2 in a core of 140.2 x 136.1 um.

The drawn core passes the kit's DRC with no error and matches its schematic in
LVS; gated_ring.toml ends SIGNOFF PASS, and its planted fault (stage 1's
transmission-gate PMOS drawn at half width) is caught by LVS. The core is
36.3 x 32.8 um (1192 um2). The core bench also prints the largest step of a
held ring node at a window edge (held_step_mv, no row): 116 / 166 mV at tt,
120 / 172 mV at ss_cold and 95 mV at ff_hot, 0.90 V (at ff_hot, 1.32 V no node
stays held through a whole window). droop_probe.toml's three planted faults
are caught: the one-shot's timing resistor with a slipped decimal point by
window_width, the sequencer's clearing count off by one by sequencer_bench, and
both enable tapers' last stage at a quarter of its size by
model_voltage_error (at ff_hot).

The chain bench prints the CLKD-to-CNT delays that the sequencer's
constraints take, from the earliest first change to the latest last change of
CNT after a capturing CLKD edge: 0.16 to 1.46 ns at tt, 0.05 to 1.93 ns at
ss_cold and 0.03 to 1.77 ns at ff_hot. At ss_cold, both rail ends, the latest
change comes after the 1.8 ns that the plan budgets, and at 0.90 V one ripple
starts 0.05 ns after a capture edge, so the capture filter is relied on there.
The free-running drawn core runs at 1.26 GHz at tt, 1.2 V
(1.43 GHz as a schematic without wiring), below the plan's first band of 2.1
to 2.4 GHz; the design note "Ring slower than planned" gives the reason.

The model's lock widths were checked once against the drawn core alone
(`make core-sweep`, tt, 193 rails): near W/T = 1/6 the core's advance a window
flattens from 0.972 to 0.998 V and the model's from 0.974 to 0.996 V (design
note "Lock widths against the core").

## Using it

You need ngspice 45, Icarus Verilog 13, KLayout with the kit's PCells, Magic,
Netgen, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with numpy, matplotlib and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `signoff` run whose last
line reads `SIGNOFF PASS` is signed off. gated_ring.toml ends `SIGNOFF PASS`;
droop_probe.toml ends `SIGNOFF OPEN`, with every open item listed in
`signoff/pending`.

Draw the ring core (the GDS goes to `build/gds/`, and every channel bench
simulates its extracted netlist):

    make layout

Run the whole channel with the sequencer at typical (one clearing sequence and a
32-window burst at VRAIL 0.90 and 1.32 V); it prints the accumulated count, the
continuous reference and the window at the ring's gates:

    make rtl layout && signoff sim signoff/droop_probe.toml chain --corner tt

Characterise the ring at one corner and run the error model (block runs of
the ring and its driver, then the 4096-window sweep; about 9 CPU-minutes on 6
threads):

    make layout && signoff sim signoff/droop_probe.toml model --corner tt

Take the sequencer through the kit's stock OpenROAD flow (about 3 minutes):

    make flow

Sweep the drawn core alone in 2 mV steps and compare its locks with the
model's (outside CI, about 95 CPU-minutes on 8 threads; `python3
model/core_sweep.py FOLDER --again` compares stored runs once more):

    make core-sweep

Measure each gate-driver stage's delay, edge, slope against the rail and
charge a window at ss_cold, 0.90 V and tt, 1.2 V (outside CI, about 2.5
CPU-minutes; the design note "Window edges at ss_cold, attempt 4: a new driver
topology" gives the table):

    make driver-stages

Redraw the datasheet's plots from a whole droop_probe run:

    make plots

Run the tests (the unit tests of the counting code, the model and the plots,
the sequencer's Icarus bench and both sign-off configurations, 107 to 139
minutes on 2 cores and 36 to 45 on 6 to 8):

    make test

## Blocks

| Block | File | Domain | MOS |
|---|---|---|---|
| delay_line | cells/delay_line.spice | VDDQ | 189 |
| one_shot | cells/one_shot.spice | VDDQ | 32, 1 rppd |
| level_shifter (three) | cells/level_shifter.spice | VDDQ to VRAIL | 10 |
| gate_driver | cells/gate_driver.spice | VRAIL | 44, fingered |
| gated_ring | cells/gated_ring.spice, layout/gated_ring.py | VRAIL | 40, drawn |
| tspc_counter | cells/tspc_counter.spice | VRAIL | 72 |
| schmitt_buf (four) | cells/schmitt_buf.spice | VRAIL to VDDQ | 16 |
| sequencer | rtl/sequencer.sv | VDDQ logic | RTL, run under d_cosim |

The one-shot gives S while ARM is high and P, which is S through a trimmed RC
delay, each with its complement. Three identical shifters carry S, P and the
static RUN level to the rail. The gate driver forms the window with a NAND and
a NOR of the start and stop levels and drives EN and ENB through two identical
four-stage tapers of fingered inverters.

The gated ring has three stages: a NAND of the feedback and RUN, and two
inverter stages. Each stage is a clocked inverter (its enable devices next to
the output) followed by a transmission gate, so no node charges while the ring
holds. The enable and transmission-gate widths balance the charge that EN and
ENB put on the held nodes. TAP is read by a small clocked inverter whose output
holds like a ring node, into a latch that is transparent in the window and
holds between windows. The layout places stage 2 centred above stages 0 and 1,
so the three stage wires are equal, and feeds EN and ENB from a centre spine
(`doc/gated_ring_layout.png`, made by `layout/render_png.py`).

The design notes in `doc/notes/` record each failure met on the way, and
`doc/design_review.rst` the review of the plan.

## Benches and CPU time

Each bench is a plain ngspice deck in `benches/` with a post script
(`benches/counting.py`) where it counts toggles, or a command where it needs
more than one deck: `match` and `startup` (the gated and the reference run feed
the shifters from different cells), `chain` and `second_burst` (a compiled
sequencer runs once a process), `steps` (eight one-thread runs, four at a
time, beside the model's block runs), `model` (`model/characterise.py`, block
runs on six threads; in one sign-off run, the model and steps benches at tt
share one set of block runs, which the first of them to ask runs and leaves
under a hash of its inputs for the other), `flow` (`flow/run.py`, the OpenROAD flow) and
`seq_bench` (the Icarus testbench). The match decks place the blocks that both
runs share first, because mismatch is drawn in netlist order.

The CPU time of a run is the user plus system time of `signoff sim
signoff/droop_probe.toml BENCH --corner tt` under `/usr/bin/time -v`, divided
by the corner points it ran (two rail ends where the bench has both). The
match, model and steps figures were run on commit 2dcc7f7 on six otherwise idle
cores (`taskset -c 2-7`, with the 2-core CI run below on cores 0 and 1). The
others were run on commit 9e7b5dd or dcbd05c, whose benches the later commits
do not change, on 8 cores with other benches beside them; the match bench took
2.8 CPU-minutes a run that way against 1.8 on idle cores, so those figures are
high by up to about a half. Runs at ss_cold take longer than at tt, so the
last column is an estimate; the whole clean-clone `.ci/run` below is measured.

| Bench | Runs in CI | CPU-minutes a run (tt) | CPU-minutes in all | Measured |
|---|---|---|---|---|
| match (6 corner points and 30 mismatch samples) | 36 | 1.8 | 64 | idle cores, 2dcc7f7 |
| model (three corners and three for its planted fault; six threads) | 6 | 10.5 | 63 | three idle cores, d9023f6, on a slower day (below) |
| chain | 6 | 5.0 | 30 | loaded, 9e7b5dd |
| steps (eight rail steps; the block runs are the model bench's) | 1 | 11.7 | 12 | idle cores, 2dcc7f7 |
| startup (both supply orders) | 3 | 4.3 | 13 | loaded, 9e7b5dd |
| second_burst | 2 | 4.1 | 8 | loaded, 9e7b5dd |
| delay_line | 3 | 2.6 | 8 | loaded, dcbd05c |
| hold (1 us hold, clock stopped in the hold) | 3 | 2.5 | 8 | loaded, dcbd05c |
| rail_step | 3 | 2.5 | 7 | loaded, dcbd05c |
| window (reltol 1e-4; three corners, and three for its planted fault) | 12 | 0.5 | 7 | loaded, dcbd05c |
| power (reltol 1e-4; delay codes 16, 31 and 63, one after another) | 1 | 11.0 | 11 | alone, fcc7e52 (3.0 for code 16 alone on 9ea30be, the same day) |
| window_slope (a still run and four ramps, reltol 1e-4) | 3 | 0.9 | 3 | three at once on three otherwise idle cores |

The flow, the sequencer's Icarus bench, the unit tests and gated_ring.toml
(DRC, LVS and the core bench) were not timed alone; they are in the whole
figures below.

The machine's speed moves from day to day. The model bench of commit e303c6f
took 466 s at tt on idle cores on the day 2dcc7f7 was measured, and 661 s
alone and 665 s side by side a day later, when the model row above was
measured (design note "Model bench numerics", section "Still over budget").
Figures of different days compare only roughly; a change is judged by a
side-by-side run.

Whole clean-clone `.ci/run`, each with an empty HOME under `/usr/bin/time -v`:

| Run | Commit | CPU-minutes (user + system) | Wall | Result |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run` (2 cores), other cores idle | 0a54890 | 272 (16252 s + 77 s) | 139 minutes | passed, over CI's 120 minutes |
| `bash .ci/run` (8 cores, alone) | 8214a02 | 257 (15352 s + 73 s) | 36 minutes | passed |
| `taskset -c 0,1 bash .ci/run` (2 cores), with the 6-core run below beside it for its first 45 minutes | d9023f6 | 245 (14620 s + 67 s) | 124 minutes | passed |
| `taskset -c 2-7 bash .ci/run` (6 cores) | d10aefd | 249 (14870 s + 71 s) | 45 minutes | passed |
| `taskset -c 0,1 bash .ci/run` (2 cores), with a 6-core run beside it | 2dcc7f7 | 210 (12571 s + 58 s) | 107 minutes | passed |
| `taskset -c 2-7 bash .ci/run` (6 cores) | 2dcc7f7 | 234 (13973 s + 67 s) | 43 minutes | passed |
| `bash .ci/run` (8 cores, alone) | c401b4f | 238 (14217 s + 64 s) | 35 minutes | passed |

Commit 0a54890 runs the same benches as 8214a02 (only documents and the
pending rows' wording differ), and both runs gave the same figures. Against
d10aefd they add the power bench's two longer delay codes, about 8
CPU-minutes, and the delay line's smaller steps. The rest of the rise from
209 to 249 CPU-minutes before to 257 and 272 is the machine's speed on the
day, which was not measured side by side. The 2-core run took 139 minutes,
19 over CI's 120.

Commit d9023f6 changes only the model bench from 2dcc7f7's benches, and it
gave the same figures as the 6-core run of d10aefd, which adds the
window_slope bench. Its 2-core run took 245 CPU-minutes and 124 minutes,
against 210 and 107 on 2dcc7f7, although the model bench it changed takes 6%
less CPU time side by side: the machine ran slower that day, and the 6-core
run shared it for 45 minutes. That run missed CI's 120 minutes, and none of
these runs meets the 170 CPU-minutes and 105 minutes that the CPU budget sets
for a 2-core machine, which leave room for the blocks still to be drawn.
Before these commits the 2-core run took 260 CPU-minutes and 133 minutes
(commit 9e7b5dd), and an 8-core run 377 CPU-minutes (user) and 56 minutes
(commit 78f84fc).

Changes of the latest round, at tt, side by side on three otherwise idle
cores each (`taskset -c 2-4` and `5-7`):

| Bench at tt | Change | CPU before (e303c6f) | CPU after (d9023f6) | Figures before | Figures after |
|---|---|---|---|---|---|
| model | readouts of 1.4 periods with 0.7 ns after them (1.6 and 1 ns); the window run ends after the second window, with TAP loaded by an inverter | 665 s | 628 s | model_voltage_error 2.839 mV, window error 39.87 ps, hold drift 0.175 /us | model_voltage_error 2.834 mV, window error 40.08 ps, hold drift 0.145 /us |

The close tables moved by 0.00013 to 0.00031 period rms, a twentieth of
their own rms. A cut that made each readout the next block's stretch saved
about 45% of the block runs' simulated time but moved model_voltage_error to
1.70 mV and the tables by up to 0.0064 period rms, so it was dropped; the
design note "Model bench numerics" gives both.

Changes of the round before, with figures at tt before (commit a0eff54) and
after (commit 2dcc7f7), each pair run side by side or one after the other on
idle cores:

| Bench at tt | Change | CPU before | CPU after | Figures before | Figures after |
|---|---|---|---|---|---|
| match, 0.90 / 1.32 V | the reference's length from a 2 ns probe run, so the full run runs once | 224 s | 212 s | counts 8 and 7 / 19 and 19, reference error 0.09 / 0.01 ps | counts 8 and 7 / 19 and 19, reference error 0.29 / 0.71 ps |
| model and steps | steps reads the model bench's block runs | steps alone 1111 s, with block runs of its own; the model alone 466 s (on 2dcc7f7) | 1170 s for both | model_voltage_error 2.839 mV; model_diff_counts 2 | model_voltage_error 2.839 mV; model_diff_counts 1 (see below) |

The reference error may move anywhere inside 1 ps, below which the bench does
not run the reference again; in the clean-clone runs 34 of the 36 match runs
ran one full reference and two ran a second one. model_diff_counts moved
because of the model's count rule, not the sharing (design note "Window error
in the ring model"): the block runs and model_voltage_error are the same.

The model bench took 23 CPU-minutes a corner before commit 9e7b5dd (1383 s at
tt, gear at a 5 ps largest step, on loaded cores). It now runs the ring with
the trapezoidal rule at 10 ps, holds 1 ns after each window, with the rest of
the channel's hold taken from the drift run, and clears the ring in 1.2
periods; the design note "Model bench numerics" gives the runs behind each
change. At 7.8 CPU-minutes at tt it stays above the 6 CPU-minutes a corner
that the CPU budget asks for.

| Model at tt | Before (dcbd05c) | After (9e7b5dd and later) |
|---|---|---|
| CPU time | 1383 s (loaded) | 549 s (loaded), 466 s (idle, 2dcc7f7) |
| model_voltage_error | 2.752 mV | 2.839 mV |
| insensitive range (widest) | 25.0 mV | 24.5 mV |
| window error, peak to peak | 39.73 ps | 39.87 ps |
| hold drift (largest) | 0.063 period/us | 0.175 period/us |
| planted fault at ff_hot (model_voltage_error) | 4.29 mV | 4.12 mV |

In the clean-clone runs on commits 9e7b5dd and 2dcc7f7, model_voltage_error
moved at the other corners as well, from 3.19 to 2.70 mV at ss_cold and from
2.25 to 2.74 mV at ff_hot, and the widest insensitive range at ff_hot from
20.5 to 25.5 mV. These moves are larger than the 0.09 mV at tt; they were not
taken apart into the integration step and the holds.

Fewer phases or rail points were tried and dropped. At 12 phases the two
halves of one characterisation gave 2.73 and 1.75 mV, so the tables are not
resolved; the rail points stay every 30 mV, because at 60 mV the planted
fault gave 3.2 to 3.4 mV at ff_hot and was no longer caught.

The long decks keep their 10 ps largest step. On the gated match deck at tt,
0.90 V (64 windows, trim code 1), these settings were tried:

| Settings of the gated match deck | CPU (s) | Time points | Mean window (ps) | Count |
|---|---|---|---|---|
| gear, 10 ps largest step (the bench's) | 106 | 14859 | 223.49 | 8 |
| gear, 100 ps largest step | 79 | 7217 | 222.48 | 7 |
| gear, 100 ps, trtol 1 | 192 | 16313 | 224.01 | 8 |
| gear, 100 ps, reltol 1e-4 | 214 | 18620 | 224.04 | 8 |
| trapezoidal, 10 ps | 99 | 14859 | 224.21 | 8 |
| gear, 10 ps, KLU solver | 94 | 14859 | 223.49 | 8 |
| trapezoidal, 10 ps, KLU solver | 82 | 14859 | 224.21 | 8 |

Every step of the holds is taken at the 10 ps limit, but the steps inside the
windows cost the most: half the time points save a quarter of the time, and a
100 ps limit in the holds under-resolves the enable edges and loses a toggle.
ngspice takes one largest step for a whole transient, so the holds cannot
take a larger one alone. Smaller limits than 100 ps did no better, in runs of
the same deck without its trim search on commit a0eff54 (gear, ngspice alone
under `/usr/bin/time`, eight at a time on 8 cores):

| Largest step | CPU at 0.90 V (s) | Window / count at 0.90 V | CPU at 1.32 V (s) | Window / count at 1.32 V |
|---|---|---|---|---|
| 10 ps (the bench's) | 98 | 223.49 ps / 8 | 120 | 202.20 ps / 19 |
| 20 ps | 75 | 222.73 ps / 7 | 106 | 199.04 ps / 19 |
| 30 ps | 88 | 222.20 ps / 7 | 97 | 199.29 ps / 19 |
| 50 ps | 81 | 222.53 ps / 7 | 98 | 199.46 ps / 19 |

Each larger limit moved the window by 0.8 to 3.2 ps and lost the toggle at
0.90 V, so no bench takes one. The chain decks run on for 29 ns (32 windows)
and 61 ns (16 windows) after BUSY falls, and the count is read at the end (one
run of each at tt, 0.90 V). At about 3.7 ms a hold time point, an estimate from
the 20 ps run's saving, cutting those tails would save about 1.3 CPU-minutes
over the eight runs; it was not done.

KLU gave the same waves on the gated match deck, but whole match and chain runs
at tt took 4% and 0% less time than with the sparse solver, and the power bench
read 321.6 uW with KLU against 295.4 uW (delay code 16), so the benches keep
the sparse solver. The trapezoidal rule agrees with the tighter runs within 0.2 ps, 0.5
ps nearer than gear at 10 ps, for 7% less time; it was not run at the other
corners, and it moved the trim code at tt from 1 to 0 in an earlier match
run, where the two codes tie.

The benches run at ngspice's default reltol (1e-3). Against 1e-4 it cuts the
CPU time by a third or more (one match deck took 111 s against 169 s), and in
a whole run at each tolerance it moved two gated counts by one toggle and the
windows by under 1 ps, but the window edges near 13 ps by up to 2 ps, so the
window and power decks keep 1e-4.

## Still open

The list that CI prints is `signoff/pending`. At ss_cold, VRAIL 0.90 V, the
window's slowest edge is 33.8 ps against 30 ps. Three recorded attempts did
not close it, and a taper that would close it does not fit under the power
limit, since the channel takes 298 uW of 300 uW at its longest delay code.
Each attempt has its own record, as the locked limits name them: the design
notes "Window edges at ss_cold, attempt 1: larger last stages", "Window edges
at ss_cold, attempt 2: wider tapers" and "Window edges at ss_cold, attempt 3:
window gates twice as wide".

The window answers a moving rail. The window_slope bench ramps the rail at
0.25 mV/ps through the third window, falling and rising, over both edges'
transits from S to EN, and prints the magnitude of the window's change per
unit of rail slope, (change falling - change rising) / (2 W s). Its own rows
ask for half of the slope that the first ramp runs gave: 0.25, 0.36 and 0.17
ps/mV at tt, ss_cold and ff_hot. The bench gives 0.545, 0.812 and 0.358 ps/mV
(`signoff sim signoff/droop_probe.toml window_slope` on the commit that adds
the bench, schematic blocks with the extracted ring), so the three rows are pending.
At 0.5 mV/ps a rising rail shrinks the window from 188.1 to 145.1 ps at tt
and from 225.6 to 155.1 ps at ss_cold. The fourth window_edges attempt, a
new driver topology, is to meet both rows. So far it has measured every
stage and tried two candidates, a window formed in the quiet domain and
separate predrivers for the last stage, and kept neither (design note
"Window edges at ss_cold, attempt 4: a new driver topology").

Measured but not rows of the specification:

- insensitive_range, a stretch row, is missed at every corner: the model's
  widest flat range is 21 to 25.5 mV against 5 mV, at the lock where the
  window is one stage delay long (tt, ss_cold) or two (ff_hot).
- The model's 64-window counts at tt were one above the transistors' at six
  of the eight rail steps and two above at 1.32 V. The cause was the count
  rule: clearing leaves TAP high, so the ring's first crossing of phase 0
  makes no rise. The free runs now measure that lost rise (one at every rail
  point) and the model's count starts one lower, so model_diff_counts is 1:
  the model reads 7 and 20 against 8 and 19 at 0.90 and 1.32 V, where its
  phase after 64 windows lies within 0.006 period of a whole period, and
  agrees at the six steps between (design note "Window error in the ring
  model"). The windows that the steps and match benches print (223.5 ps at
  0.90 V) are not the model's (228.1 ps): a 25 ns run of the steps deck gives
  228.1 ps at half the rail, like the model's window run, and the benches take
  half of the enable's highest value, which an overshoot to 1.028 V lifts to
  0.514 V.
- The sequencer's power estimate, 1444 uW at 100 MHz, is far over the
  architecture's 40 uW budget, because neither clock is gated.
- The whole clean-clone CI took 210 to 272 CPU-minutes and 107 to 139
  minutes on 2 cores, as the machine's speed and the benches went (139 on
  0a54890, with the power bench at three delay codes), against the 170
  CPU-minutes and 105 minutes that a 2-core machine needs. The model bench
  takes 10.5 CPU-minutes at tt against 6 (7.8 on a faster day), and the long
  decks keep their 10 ps largest step, since larger ones moved the windows and
  the counts (section "Benches and CPU time").
