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

The figures below come from the clean-clone run of `bash .ci/run` on
2026-12-24 (`signoff run signoff/droop_probe.toml` and
`signoff run signoff/gated_ring.toml`, 36 minutes on 8 cores), which ended
SIGNOFF PASS for gated_ring and SIGNOFF OPEN for droop_probe. The gated ring
core is the extracted layout (capacitance only) in every bench; every other
block is its schematic, with junction areas and estimated wire loads. Each row
is measured at tt (27 C), ss_cold (-20 C, VDDQ 1.08 V) and ff_hot (100 C,
VDDQ 1.32 V) unless it says otherwise, and is given as VRAIL 0.90 V / 1.32 V
where it has both rail ends. The trim code is the one whose window is nearest
200 ps at VRAIL 1.11 V: 0 at tt, 0 at ss_cold and 1 at ff_hot.

| Row (figure) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gated_count_match (match.count_error) | at most 2 toggles | 0 / 1 | 1 / 1 | 0 / 0 | met |
| count_match_mismatch (match.within_2), ss_cold, 0.90 V, 30 samples | at least 0.96 | | 0.70 (21 of 30; 5 opened no window) | | open |
| count_monotonic (steps.min_rise_counts), tt | at least 1 count | 1 (7, 9, 10, 12, 14, 15, 17, 19) | | | met |
| window_width (window.width_ps) | 150 to 250 ps | 215.6 / 195.0 | 228.9 / 230.6 | 209.3 / 188.5 | met |
| window_edges (window.edge_ps) | at most 30 ps | 26.6 / 13.2 | 34.6 / 13.9 | 22.0 / 12.7 | open at ss_cold, 0.90 V |
| power (power.total_uw), tt, 1.2 V, 100 MHz | at most 300 uW | 250.2 (VDDQ 54.2, VRAIL 196.0) | | | met |
| function_typical (chain.count_error), tt | at most 2 toggles | 0 / 0 | | | met |
| function_readout (chain.readout_error) | 0 counts | 0 / 0 | 0 / 0 | 0 / 0 | met |
| startup (startup.count_error), both supply orders | at most 2 toggles | 0, 0 | 2, 1 | 0, 0 | met |
| sequencer_bench (seq_bench.failures) | 0 | 0 | | | met |
| sequencer_reset (seq_bench.reset_unknown_bits) | 0 | 0 | | | met |
| core_count_match (core.count_error), gated_ring.toml, extracted core | at most 2 toggles | 1 / 0 | 1 / 1 | 0 / 1 | met |
| hold_1us (hold.count_shift) at 100 C, stretch | at most 1 count | 0 | 0 | 0 | printed only |
| reference_length (own row, match.reference_error_ps) | -3 to 3 ps | -0.03 / -0.10 | -0.12 / 0.07 | -0.11 / -0.03 | met |
| rail_step_match (own row, rail_step.count_error) | at most 2 toggles | 2 | 1 | 2 | met |
| second_burst_match (own row, second_burst.count_error), tt, from three held edges | at most 2 toggles | 0 / 0 | | | met |
| delay_step (own row, delay_line.step_min_ps) | at least 1 ps | 42.3 | 59.1 | 24.1 | met |
| delay_range (own row, delay_line.range_ps) | at least 1000 ps | 1485 | 2547 | 1024 | met |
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
change of CNT after a capturing CLKD edge: 0.14 to 1.50 ns at tt, 0.26 to
1.93 ns at ss_cold and 0.08 to 1.82 ns at ff_hot. At ss_cold, 1.32 V, and
ff_hot, 0.90 V, the latest change comes after the 1.8 ns that the plan
budgets, so the capture filter is relied on there. The free-running drawn core runs at 1.26 GHz at tt,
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
both sign-off configurations, about 35 minutes on 8 cores):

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
| match (6 corner points and 30 mismatch samples) | 36 | 3.2 | 116 |
| chain | 6 | 6.7 | 40 |
| steps (eight rail steps) | 8 | 3.8 | 30 |
| startup | 3 | 5.7 | 17 |
| second_burst | 2 | 5.9 | 12 |
| rail_step | 3 | 3.2 | 10 |
| hold (1 us hold, clock stopped in the hold) | 3 | 3.1 | 9 |
| delay_line | 3 | 2.6 | 8 |
| power | 1 | 3.1 | 3 |
| window | 6 | 0.3 | 2 |
| whole droop_probe `signoff run` (working tree) | | | 223 CPU-minutes (user), 31 minutes on 8 cores |
| whole gated_ring `signoff run` (DRC, LVS, core bench, fault) | | | 6 CPU-minutes, 5 minutes on 2 cores |
| whole clean-clone `bash .ci/run` | | | 263 CPU-minutes (user), 36 minutes on 8 cores |

No single run takes more than 8 minutes. The whole CI run is over the aim of
240 CPU-minutes (30 minutes on 8 cores), and the match bench's 36 runs are
the largest share.

## Still open

The list that CI prints is `signoff/pending`. At ss_cold, VRAIL 0.90 V, the
window's slowest edge is 34.6 ps against 30 ps, and mismatch spreads the
window from 148 to 312 ps, so count_match_mismatch reaches 21 of 30 samples.
The error model, the sequencer's OpenROAD flow, the datasheet and the model
and logic faults are not built yet. CI takes 36 minutes, over its 30-minute
aim.
