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

The figures below come from a clean-clone run of `bash .ci/run` on
2026-12-24 (`signoff run signoff/gated_ring.toml` and
`signoff run signoff/droop_probe.toml`), which ended SIGNOFF PASS for
gated_ring and SIGNOFF OPEN for droop_probe. The gated ring
core is the extracted layout (capacitance only) in every bench; every other
block is its schematic, with junction areas and estimated wire loads. Each row
is measured at tt (27 C), ss_cold (-20 C, VDDQ 1.08 V) and ff_hot (100 C,
VDDQ 1.32 V) unless it says otherwise, and is given as VRAIL 0.90 V / 1.32 V
where it has both rail ends. The trim code is the one whose window is nearest
200 ps at VRAIL 1.11 V: the window bench picks 0 at tt, 0 at ss_cold and 2
at ff_hot. At tt the codes 0 and 1 lie almost equally far from 200 ps, and the
match bench, which measures an earlier window, picks 1.

| Row (figure) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gated_count_match (match.count_error) | at most 2 toggles | 1 / 0 | 1 / 0 | 0 / 0 | met |
| count_match_mismatch (match.within_2), ss_cold, 0.90 V, 30 samples | at least 0.96 | | 1.00 (30 of 30; windows 189 to 272 ps, largest error 2) | | met |
| count_monotonic (steps.min_rise_counts), tt | at least 1 count | 1 (8, 9, 11, 12, 14, 16, 18, 19) | | | met |
| window_width (window.width_ps) | 150 to 250 ps | 202.3 / 180.3 | 241.6 / 216.8 | 208.2 / 189.2 | met |
| window_edges (window.edge_ps) | at most 30 ps | 26.8 / 13.3 | 33.8 / 14.1 | 22.0 / 12.6 | open at ss_cold, 0.90 V |
| power (power.total_uw), tt, 1.2 V, 100 MHz | at most 300 uW | 295.4 (VDDQ 57.1, VRAIL 238.3) | | | met |
| function_typical (chain.count_error), tt | at most 2 toggles | 0 / 0 | | | met |
| function_readout (chain.readout_error) | 0 counts | 0 / 0 | 0 / 0 | 0 / 0 | met |
| startup (startup.count_error), both supply orders | at most 2 toggles | 0, 0 | 1, 0 | 0, 0 | met |
| sequencer_bench (seq_bench.failures) | 0 | 0 | | | met |
| sequencer_reset (seq_bench.reset_unknown_bits) | 0 | 0 | | | met |
| core_count_match (core.count_error), gated_ring.toml, extracted core | at most 2 toggles | 1 / 0 | 1 / 1 | 0 / 1 | met |
| hold_1us (hold.count_shift) at 100 C, stretch | at most 1 count | 0 | 0 | 0 | printed only |
| reference_length (own row, match.reference_error_ps) | -3 to 3 ps | 0.09 / 0.01 | 0.05 / 0.02 | -0.13 / 0.00 | met |
| rail_step_match (own row, rail_step.count_error) | at most 2 toggles | 2 | 0 | 2 | met |
| second_burst_match (own row, second_burst.count_error), tt, from three held edges | at most 2 toggles | 0 / 0 | | | met |
| delay_step (own row, delay_line.step_min_ps) | at least 1 ps | 42.4 | 59.2 | 23.9 | met |
| delay_range (own row, delay_line.range_ps) | at least 1000 ps | 1485 | 2547 | 1025 | met |
| model_voltage_error, model_agreement, insensitive_range | | | | | open: the model is not built |
| flow_clock, flow_setup_slack, flow_hold_slack, flow_route_violations | | | | | open: the flow is not built |

The drawn core passes the kit's DRC with no error and matches its schematic in
LVS; gated_ring.toml ends SIGNOFF PASS, and its planted fault (stage 1's
transmission-gate PMOS drawn at half width) is caught by LVS. The core is
36.3 x 32.8 um (1192 um2). The core bench also prints the largest step of a
held ring node at a window edge (held_step_mv, no row): 116 / 166 mV at tt,
120 / 172 mV at ss_cold and 95 mV at ff_hot, 0.90 V (at ff_hot, 1.32 V no node
stays held through a whole window). The one-shot fault (a timing resistor with
a slipped decimal point) is caught by window_width.

The chain bench prints the CLKD-to-CNT delays that the sequencer's
constraints will take, from the earliest first change to the latest last
change of CNT after a capturing CLKD edge: 0.16 to 1.46 ns at tt, 0.45 to
1.93 ns at ss_cold and 0.03 to 1.76 ns at ff_hot. At ss_cold, both rail ends,
the latest change comes after the 1.8 ns that the plan budgets, so the capture
filter is relied on there. The free-running drawn core runs at 1.26 GHz at tt,
1.2 V (1.43 GHz as a schematic without wiring), below the plan's first band of
2.1 to 2.4 GHz; the design note "Ring slower than planned" gives the reason.

## Using it

You need ngspice 45, Icarus Verilog 13, KLayout with the kit's PCells, Magic,
Netgen, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off tool. Only a `signoff` run whose last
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

Run the tests (the counting code's unit tests, the sequencer's Icarus bench and
both sign-off configurations, about 25 minutes on 8 cores):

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
time) and `seq_bench` (the Icarus testbench). The match decks place the blocks
that both runs share first, because mismatch is drawn in netlist order. The
times below are the spans of each single-thread run in the droop_probe run
named above, on 8 busy cores.

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| match (6 corner points and 30 mismatch samples) | 36 | 2.1 | 75 |
| chain | 6 | 3.8 | 23 |
| steps (eight rail steps, four at a time) | 8 | 2.1 | 17 |
| startup | 3 | 4.0 | 12 |
| second_burst | 2 | 3.3 | 7 |
| hold (1 us hold, clock stopped in the hold) | 3 | 2.0 | 6 |
| delay_line | 3 | 2.0 | 6 |
| rail_step | 3 | 1.8 | 5 |
| window (reltol 1e-4) | 6 | 0.6 | 4 |
| power (reltol 1e-4) | 1 | 2.7 | 3 |
| whole droop_probe `signoff run` | | | 20 minutes on 8 cores |
| whole clean-clone `bash .ci/run` (both configurations, unit tests, sequencer bench) | | | 153 CPU-minutes (user), 21 minutes on 8 cores |

The benches run at ngspice's default reltol (1e-3). Against 1e-4 it cuts the
CPU time by a third or more (one match deck took 111 s against 169 s), and in
a whole run at each tolerance it moved two gated counts by one toggle and the
windows by under 1 ps, but the window edges near 13 ps by up to 2 ps, so the
window and power decks keep 1e-4. No single run takes more than 5 minutes.

## Still open

The list that CI prints is `signoff/pending`. At ss_cold, VRAIL 0.90 V, the
window's slowest edge is 33.8 ps against 30 ps. Three recorded attempts did
not close it, and a taper that would close it does not fit under the power
limit, since the channel now takes 295 uW of 300 uW (design notes "Gate driver
skew and edges" and "Window spread under mismatch at ss_cold").

The error model (`model/`, the model bench), the sequencer's OpenROAD flow
(`flow/`, `make flow`) and the logic fault are built, but no whole `signoff
run` has been made with them yet, so the results table above does not yet hold
their rows. Single-bench runs at one corner each
(`signoff sim signoff/droop_probe.toml BENCH --corner C`) gave a calibrated
rail error of 0.79 to 1.2 mV rms at tt, 1.5 mV at ss_cold and 1.0 mV at
ff_hot, model_diff_counts 2 at tt, and from the flow a 2.0 ns clock with
0.000 ns setup and 0.011 ns hold slack, no routing violation, 12434 um2 of
cells and a power estimate of 1444 uW at 100 MHz, far over the 40 uW budget
because neither clock is gated. The planted circuit fault on the model, the
datasheet's figures and plots, and the recorded core sweep are still open
(design note "Window error in the ring model").
