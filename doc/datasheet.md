# orgate-droop-probe datasheet

## Design

The droop probe samples the supply noise of a processor's core rail (VRAIL) on
IHP SG13G2 with sg13_lv MOS. Its sensor is a gated ring oscillator that runs
from the sensed rail only while a window of about 200 ps is open and holds its
phase between windows. The ring has three stages (a NAND of the feedback and
RUN, and two inverters). Each is clocked, with its enable devices next to the
output, and followed by a transmission gate, so no node charges while the ring
holds. Over N windows at one clock phase the ring's toggle count therefore
measures the rail at that instant, averaged over the window.

A delay line in the quiet domain (VDDQ) picks the clock phase, and a NAND
one-shot makes a start level S and a stop level P, which is S delayed by the
trimmed window. Two identical level shifters carry S and P to the rail, where
the gate driver forms the window from them and drives EN and ENB through two
tapers of fingered inverters. No narrow pulse crosses between the domains. A
4-bit TSPC ripple counter on the rail follows the ring's TAP output, and four
Schmitt buffers carry its bits back to VDDQ as CNT. A SystemVerilog sequencer
reads CNT after each window, accumulates the toggles of a burst and steps the
delay code. VSS is shared by both domains and is the sensed ground.

```
            VDDQ                                                |  VRAIL
CLK --> delay_line --CLKD--> one_shot --S/SB--> level_shifter (start) --SR--+
 |        ^ POL, D[4:0], CKE   ^ ARM    --P/PB--> level_shifter (stop)  --PR--+--> gate_driver --EN/ENB--> gated_ring
 |        |                    | TRIM[1:0]                                 |                               ^ RUN | TAP
 |        |                    |   RUNQ/RUNQB --> level_shifter (run) --------------------------------------+     v
 +--> sequencer (RTL) <----CNT[3:0]---- schmitt_buf x4 <----Q[3:0]---- tspc_counter <-----------------------------+
```

## Pins

The channel is the subcircuit `channel` in `cells/channel.spice`. All of its
signal pins are in the VDDQ domain. The shifter inputs SI, SIB, PI and PIB are
separate pins so that a testbench can put a reference window between the
one-shot and the shifters. In your design you connect S to SI, SB to SIB, P to PI and PB to
PIB.

| Pin | Direction | Block | Function |
|---|---|---|---|
| CLK | input | delay_line | Window clock. Each rising CLKD starts a window while ARM is high. |
| CKE | input | delay_line | Clock enable. It must change only while CLK is low. |
| POL | input | delay_line | Inverts CLK ahead of the line, so the falling edge of CLK starts the window. |
| D4 to D0 | input | delay_line | Delay code, in steps of one capacitor-loaded inverter. Stages past the selected tap do not switch. |
| CLKD | output | delay_line | Delayed clock. It starts the windows and clocks the sequencer's clk_d domain. |
| ARM | input | one_shot | Window enable. It must change only while CLKD is low. |
| TRIM1, TRIM0 | input | one_shot | Static window trim. TRIM1 carries two units of trim capacitance, TRIM0 one. |
| S, SB | output | one_shot | Start level and its complement. |
| P, PB | output | one_shot | Stop level (S delayed by the window) and its complement. |
| SI, SIB | input | level_shifter (start) | Start shifter input. Connect to S and SB. |
| PI, PIB | input | level_shifter (stop) | Stop shifter input. Connect to P and PB. |
| RUNQ, RUNQB | input | level_shifter (run) | RUN level and its complement. RUN low through a few windows clears the ring to one static state. |
| CNT3 to CNT0 | output | schmitt_buf | Counter bits in VDDQ. They ripple after each window, bit 0 first. |
| VDDQ | supply | | Quiet domain: delay line, one-shot, shifter inputs, Schmitt buffer outputs and the sequencer. |
| VRAIL | supply | | Sensed rail: shifter outputs, gate driver, ring and counter. |
| VSS | ground | | Shared ground of both domains. |

The sequencer is the module `sequencer` in `rtl/sequencer.sv`. Its
registers reset asynchronously from rst_n, and the reset is released through
two flops in each clock domain.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Control clock. |
| rst_n | input | 1 | Asynchronous reset, active low. |
| clk_d | input | 1 | Connect to CLKD. |
| cnt | input | 4 | Connect to CNT3 to CNT0. |
| windows | input | 16 | N, the windows counted in a burst. |
| code_first, code_last | input | 6 | First and last delay code of a scan. |
| start | input | 1 | A rising edge starts a scan. It is synchronised to clk. |
| cke | output | 1 | Connect to CKE. It moves on the falling edge of clk. |
| arm | output | 1 | Connect to ARM. It moves on the falling edge of clk_d. |
| run | output | 1 | Connect to RUNQ, and through an inverter to RUNQB. It moves on the falling edge of clk_d. |
| code | output | 6 | Delay code, POL in bit 5 and D4 to D0 in bits 4 to 0. |
| count | output | 20 | Toggles accumulated over the last burst. |
| count_valid | output | 1 | High for one clk cycle when count is updated. |
| busy | output | 1 | High from start until the count of the last code. |

| Condition | Range |
|---|---|
| VDDQ | 1.08 to 1.32 V |
| VRAIL | 0.90 to 1.32 V |
| Temperature | -20 to 100 C |

## Operation

A scan starts on a rising edge of start. The sequencer sets code to
code_first, raises CKE while CLK is low and holds it for a few clk cycles
before the burst begins. Each burst then runs in the clk_d domain as follows:

1. Four windows fire with ARM high and RUN low, which clears the ring, so the
   burst starts from one edge whatever the ring held before.
2. RUN rises while ARM is low, and the sequencer waits two CLKD captures for CNT
   to settle.
3. N windows fire with ARM high. At each rising CLKD the sequencer captures
   CNT and adds the step (CNT minus the previous capture, modulo 16) when it
   lies from 0 to 3. A larger step is a read inside the counter's ripple,
   which always looks like a step backward, so that capture is dropped and
   made up at the next one.
4. Two captures after the last window, the accumulated count crosses back to
   the clk domain and appears on count with a one-cycle count_valid.
5. CKE falls, code steps by one, and the next burst begins, until code_last has
   been counted and busy falls.

Note that the capture edge of CLKD also starts the next window, so CNT can be
moving at the edge at both ends of the corner range. The step filter covers
this, and you must keep it if you replace the sequencer. The step filter
also relies on CNT rippling in order, bit 0 first, so the delays of the four
CNT lines to the sequencer, your wiring included, must match within one
counter stage's delay.

The trim code on TRIM1 and TRIM0 is chosen once for each corner. It is the code
whose window at the ring's gates lies nearest 200 ps at VRAIL 1.11 V, and it is
held static during operation. A higher code gives a wider window. The codes
that the window bench chose are in the figures table, and the window plot shows
each code at each corner.

The delay code selects the sampling phase. D4 to D0 add 0 to 31 steps in
binary sections of 1, 2, 4, 8 and 16 steps, and POL moves the start to the
other edge of CLK. With POL, the two halves of the code range cover one clock
period when the line spans at least half of it (delay_range). On fast
transistors at -20 C and VDDQ 1.32 V, which no corner covers, the line spans
1086 ps (the delay_line bench with `--corner ff_hot --at temp=-20`, run once
outside CI on 8214a02, schematic), so the two halves still cover a 2 ns period
there. The step varies with the corner (delay_step), and the two halves
overlap where the range exceeds half the period, so you must map each code to
its phase at the operating corner rather than assume a fixed step.

## Figures

The figures below come from one clean-clone CI run, named in the table below. The schematic rows
simulate each block as its schematic, with junction areas and estimated wire
loads, except the ring core, which is its extracted layout (capacitance only)
in every bench. The rows marked schematic with RTL also run the sequencer as
RTL inside ngspice. The model rows come from the error model, and the flow rows
from the kit's stock OpenROAD flow on the sequencer.

| Run | What was run | Verdict |
|---|---|---|
| 8214a02 | Clean-clone `bash .ci/run` (8 cores, alone) on 2026-12-26 on commit 8214a02: `signoff run signoff/gated_ring.toml` and `signoff run signoff/droop_probe.toml`, with the model and the flow. Later commits changed only documents, the wording of the pending rows and the delay_range row's about text. | SIGNOFF PASS for gated_ring, SIGNOFF OPEN for droop_probe (window_edges and window_slope open) |
| d10aefd | Clean-clone `taskset -c 2-7 bash .ci/run` (6 cores) on 2026-12-25 on commit d10aefd, before the delay line's steps were made smaller. Every figure of the table below except power, delay_step, delay_range and the CLKD-to-CNT delay was the same in both runs. The plots come from this run. | SIGNOFF PASS for gated_ring, SIGNOFF OPEN for droop_probe (window_edges and window_slope open) |
| core sweep | `make core-sweep` at tt, once, on the design of 78f84fc | no verdict; recorded in the design note "Lock widths against the core" |

The corners are tt (27 C, VDDQ 1.2 V, VRAIL 1.2 V), ss_cold (-20 C, VDDQ
1.08 V, VRAIL 0.90 V) and ff_hot (100 C, VDDQ 1.32 V, VRAIL 1.32 V). A pair
such as 1 / 0 gives the figure at VRAIL 0.90 V and 1.32 V. A row without a pair
runs at the corner's VRAIL. "Not run" marks a corner at which the
specification does not set the row.

| Row (figure) | Limit | Source | tt | ss_cold | ff_hot | Run | State |
|---|---|---|---|---|---|---|---|
| gated_count_match (match.count_error), 64 windows at 500 MHz | at most 2 toggles | schematic | 1 / 0 | 1 / 0 | 0 / 0 | 8214a02 | met |
| count_match_mismatch (match.within_2), 0.90 V, 30 samples | at least 0.96 | schematic | not run | 1.00 (30 of 30) | not run | 8214a02 | met |
| count_monotonic (steps.min_rise_counts) | at least 1 count | schematic | 1 | not run | not run | 8214a02 | met |
| window_width (window.width_ps) | 150 to 250 ps | schematic | 202.3 / 180.3 | 241.6 / 216.8 | 208.2 / 189.2 | 8214a02 | met |
| window_edges (window.edge_ps) | at most 30 ps | schematic | 26.8 / 13.3 | 33.8 / 14.1 | 22.0 / 12.6 | 8214a02 | not met on slow transistors at 0.90 V |
| power (power.total_uw), 1.2 V, 100 MHz, largest of delay codes 16, 31 and 63 | at most 300 uW | schematic | 298.3 (code 63) | not run | not run | 8214a02 | met |
| model_voltage_error (model.verr_rms_mv), 4096 windows | at most 4 mV rms | model | 2.83 | 2.55 | 2.75 | 8214a02 | met |
| model_agreement (steps.model_diff_counts) | at most 2 counts | model against schematic | 1 | not run | not run | 8214a02 | met |
| insensitive_range (model.insens_max_mv), stretch | at most 5 mV | model | 24.5 | 20.5 | 25.5 | 8214a02 | printed only, missed |
| hold_1us (hold.count_shift) at 100 C, stretch | at most 1 count | schematic | 0 | 0 | 0 | 8214a02 | printed only |
| function_typical (chain.count_error) | at most 2 toggles | schematic with RTL | 0 / 0 | not run | not run | 8214a02 | met |
| function_readout (chain.readout_error) | 0 counts | schematic with RTL | 0 / 0 | 0 / 0 | 0 / 0 | 8214a02 | met |
| startup (startup.count_error), both supply orders | at most 2 toggles | schematic with RTL | 0, 0 | 1, 0 | 0, 0 | 8214a02 | met |
| sequencer_bench (seq_bench.failures) | 0 | RTL in Icarus | 0 | not run | not run | 8214a02 | met |
| sequencer_reset (seq_bench.reset_unknown_bits) | 0 | RTL in Icarus | 0 | not run | not run | 8214a02 | met |
| flow_clock (flow.clock_period_ns) | at most 2.0 ns | flow, slow and fast Liberty | 2.000 | not run | not run | 8214a02 | met |
| flow_setup_slack (flow.setup_slack_ns), 5% derate | at least 0 ns | flow, slow and fast Liberty | 0.000 | not run | not run | 8214a02 | met |
| flow_hold_slack (flow.hold_slack_ns), 5% derate | at least 0 ns | flow, slow and fast Liberty | 0.011 | not run | not run | 8214a02 | met |
| flow_route_violations (flow.route_violations) | 0 | flow | 0 | not run | not run | 8214a02 | met |
| core_count_match (core.count_error), ring core alone | at most 2 toggles | extracted layout | 1 / 0 | 1 / 1 | 0 / 1 | 8214a02 | met |
| reference_length (match.reference_error_ps) | -3 to 3 ps | schematic | 0.29 / 0.71 | 0.15 / 0.02 | -0.03 / 0.71 | 8214a02 | met |
| rail_step_match (rail_step.count_error) | at most 2 toggles | schematic | 2 | 0 | 2 | 8214a02 | met |
| second_burst_match (second_burst.count_error), from three held edges | at most 2 toggles | schematic with RTL | 0 / 0 | not run | not run | 8214a02 | met |
| window_slope (window_slope.slope_ps_per_mv), own rows, 0.25 mV/ps ramps | at most 0.25, 0.36 and 0.17 ps/mV | schematic | 0.545 | 0.812 | 0.358 | 8214a02 | not met |
| delay_step (delay_line.step_min_ps) | at least 1 ps | schematic | 46.2 | 65.0 | 37.3 | 8214a02 | met |
| delay_range (delay_line.range_ps) | at least 1000 ps | schematic | 1656 | 2709 | 1275 | 8214a02 | met |
| Trim code chosen by the window bench at VRAIL 1.11 V | | schematic | 0 | 0 | 2 | 8214a02 | printed only |
| CLKD to CNT delay, earliest first change to latest last change (chain bench) | | schematic with RTL | 0.16 to 1.46 ns | 0.05 to 1.93 ns | 0.03 to 1.77 ns | 8214a02 | printed only |

The transistor counts of count_monotonic and the model's counts at the eight
rail steps are in the count plot below. The match bench at ss_cold, 0.90 V,
measured windows of 189 to 272 ps over the 30 mismatch samples, with a largest
count error of 2.

## Power

The power row measures the channel's transistors in both domains at tt, 1.2 V,
with windows at 100 MHz. The delay line's own power grows with the delay code,
by about 0.37 uW a code, because every step up to the tap switches twice each
clock period. The bench therefore runs code 16, code 31 (the longest with POL
low) and code 63 (the longest with POL high), and the row takes the largest
total. The channel takes 292.5 uW at code 16, 297.9 uW at code 31 and
298.3 uW at code 63. The sequencer runs as RTL in those benches and draws no
current there, so its power is the OpenROAD flow's estimate at 100 MHz at the
typical corner, given beside the channel's figure and not part of the row.

| Part | Power (uW) | Source | Run |
|---|---|---|---|
| Channel, VDDQ, delay code 63 | 59.6 | schematic | 8214a02 |
| Channel, VRAIL, delay code 63 | 238.6 | schematic | 8214a02 |
| Sequencer, VDDQ, both clocks at 100 MHz | 1444.4 (estimate) | flow's power report | 8214a02 |
| Channel and sequencer | 1742.7 (estimate) | sum | 8214a02 |

## Area

Only the ring core is drawn. The other blocks' areas are estimates from their
devices, made by `python3 doc/area_estimate.py`, which reads the cell netlists
and the channel's instances. Each device counts as its width times its length
plus 0.5 um of diffusion on each side of each finger (fingers share their inner
diffusion), and twice that for wiring. The kit's wire loads take no area.

| Part | Instances | Devices each | Area (um2) | Source | Run |
|---|---|---|---|---|---|
| gated_ring core, drawn 36.3 x 32.8 um | 1 | 40 | 1192 | extracted layout | 8214a02 |
| sequencer, standard cells without fill, in a core of 140.2 x 136.1 um | 1 | | 12434 | OpenROAD flow | 8214a02 |
| delay_line | 1 | 189 | 110 | estimate from devices | |
| one_shot | 1 | 33 | 153 | estimate from devices | |
| level_shifter | 3 | 10 | 158 | estimate from devices | |
| gate_driver | 1 | 44 | 791 | estimate from devices | |
| tspc_counter | 1 | 72 | 76 | estimate from devices | |
| schmitt_buf | 4 | 16 | 93 | estimate from devices | |
| Undrawn blocks in all | | | 1382 | estimate from devices | |
| Channel and sequencer, cells and estimates | | | 15008 | sum | 8214a02 |

Treat the estimates as a lower bound. The same rule gives 116 um2 for the ring
core, which was drawn for matching with a tie column, equal stage wires and a
centre-fed enable spine and takes ten times that. For compact logic the rule is
close. `python3 doc/area_estimate.py --kit` compares it with five of the kit's
standard cells (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_inv_16, sg13g2_buf_8 and
sg13g2_dfrbp_1), whose Liberty areas are 0.80 to 1.29 times the estimate.

## Plots

![64-window count against the rail at tt](count_vs_rail.png)

The 64-window count at the eight rail steps at tt, on transistors and on the
model, each from the cleared ring. Made by `doc/plots.py` from the steps bench
of the run d10aefd (`spec/steps/tt/command.log`).

![Calibrated rail error of the model at each corner](model_error.png)

The model's calibrated rail error over 4096 windows at each corner, with the
insensitive ranges shaded and each corner's largest error marked. Made by
`doc/plots.py` from the model bench of the run d10aefd
(`spec/model/<corner>/model_sweep.csv` and `model_ranges.json`).

![Window against the trim code at each corner](window_vs_trim.png)

The window at the ring's gates for each trim code at VRAIL 1.11 V, where the
window bench chooses the code, with the chosen codes ringed and the
specification's 150 to 250 ps shaded. A cross on the axis marks a code that
gave no window. Made by `doc/plots.py` from the window bench of the run d10aefd
(`spec/window/<corner>_vrail_0.9/run.log`).

![Drawn ring core](gated_ring_layout.png)

The drawn ring core. Stage 2 is placed centred above stages 0 and 1, so the
three stage wires are equal, and EN and ENB reach the stages from a centre
spine. Made by `layout/render_png.py` from the GDS that `layout/gated_ring.py`
draws.

You can redraw the plots from any run folder:

    python3 doc/plots.py build/signoff/droop_probe

The script needs matplotlib. It reads all its inputs before it draws, and it
stops with a message and writes nothing when one is missing or cannot be
parsed. Each PNG records the script and the run folder in its text fields.

## Error model

The model estimates the rail from the count where a transistor run over 4096
windows would take too long. At each corner it takes its inputs from block
runs of the ring and its gate driver alone:

- the stage delay against the rail at 15 points from 0.90 to 1.32 V,
- the phase error of one window, at 24 phases over one ring period, at VRAIL
  0.90, 1.11 and 1.32 V,
- the hold drift at the corner's temperature,
- the noise of one stage from `.noise`, for the jitter.

The ring's phase over one period (six transitions, rising and falling in turn)
advances each window as a circle map. The step is the window over the period
at the rail, plus the window's error, the hold drift and the jitter. Timing
gives the opening and closing errors only as one sum, and the model carries it
against the phase at which the window closes, where the measurements at the
three rails agree (design note "Window error in the ring model"). Where the window is close to a whole number of
stage delays the map locks, and the count stops changing with the rail. These
are the insensitive ranges.

The model is calibrated at each corner from its own 4096-window counts at 15
rails, every 30 mV from 0.90 to 1.32 V, by a monotone cubic from count to rail.
The error row then sweeps a static rail from 0.90 to 1.32 V in 0.5 mV steps
and takes the rms of the estimate minus the rail, insensitive ranges included.
The model_agreement row compares the model's 64-window counts with the
transistors at the eight rail steps at tt.

The model's lock widths were checked once against the drawn core alone, by
`make core-sweep` at tt: 24 windows of the channel's width on the extracted
core at 193 rails from 0.90 to 1.32 V. Near W/T = 1/6 (about 0.98 V at tt) the
core's advance a window rises at under 0.35 of the nominal's slope from 0.972
to 0.998 V, and the model's from 0.974 to 0.996 V; over the whole sweep the two
agree within 0.0007 period a window rms. The design note "Lock widths against
the core" gives the run and its misses.

The jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model takes the noise of one stage
from `.noise` and converts it to timing jitter over the stage's edge rate.

## Limits not met

The slowest edge of the window at the ring's gates at ss_cold, VRAIL 0.90 V,
is 33.8 ps against the specification's 30 ps (window_edges). It also misses 30
ps on slow transistors at VRAIL 0.90 V at 100 C and at VDDQ 1.32 V. Typical and
fast transistors, and VRAIL 1.32 V, meet it. The gated count still matches at
ss_cold, 0.90 V, with and without mismatch. Three recorded attempts did not
close it: larger last stages, longer tapers and window gates of twice the
width. A taper that meets it needs about 250 uW for the two tapers, which does
not fit under the power limit. One design note records each attempt: "Window
edges at ss_cold, attempt 1: larger last stages", "Window edges at ss_cold,
attempt 2: wider tapers" and "Window edges at ss_cold, attempt 3: window gates
twice as wide".

The window answers a moving rail, and the project's window_slope rows are
not met. The window_slope bench ramps the rail at 0.25 mV/ps through a
window, falling and rising, and takes the change of the window under each,
ΔW; (ΔW falling - ΔW rising) / (2 W s) is 0.545, 0.812 and 0.358 ps/mV at
tt, ss_cold and ff_hot, against 0.25, 0.36 and 0.17. A falling rail lengthens
the window and a rising one shortens it, because each edge of EN is delayed
by the rail it crosses on its way from the shifter to the ring's gates; at
0.5 mV/ps a rising rail shortens the window from 188.1 to 145.1 ps at tt and
from 225.6 to 155.1 ps at ss_cold. The design note "Window edges at ss_cold,
attempt 4: a new driver topology" gives each driver stage's share of the
slope and the candidates tried so far.

The insensitive_range row, a stretch row that is printed and not judged, is
missed at every corner: the model's widest flat range is 24.5, 20.5 and
25.5 mV at tt, ss_cold and ff_hot against 5 mV, at the lock where the window
is one stage delay long (tt and ss_cold) or two (ff_hot). A rail inside such a
range reads as its middle, which the calibrated error row includes.

The model_agreement row is met with a count to spare: the model's
64-window counts at tt equal the transistors' at six of the eight rail steps
and are one apart at 0.90 and 1.32 V, where the model's phase after 64
windows lies within 0.006 period of a whole period. Clearing leaves TAP high,
so the ring's first crossing of phase 0 makes no rise; the model's free runs
measure that lost rise and its count starts one lower (design note "Window
error in the ring model").

The sequencer's power estimate from the flow, 1444 uW at 100 MHz, is far over
the architecture's budget of 40 uW for the sequencer, because neither of its
clocks is gated; the specification sets no row on it.
