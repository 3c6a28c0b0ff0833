# orgate-droop-probe

A supply-noise waveform sampler for the core rail (VRAIL, 0.90 to 1.32 V) of a
processor on IHP SG13G2, built from sg13_lv MOS. A gated ring oscillator runs
only inside a window of about 200 ps and holds its phase between windows, so
repeated windows at one clock phase turn the rail voltage at that instant into a
toggle count. A delay line picks the clock phase, and a SystemVerilog sequencer
counts bursts of N windows and steps the phase. The quiet domain (VDDQ) runs at
1.08 to 1.32 V, from -20 to 100 C.

```
            VDDQ                                                |  VRAIL
CLK --> delay_line --CLKD--> one_shot --WIN--> level_shifter --> gate_driver --EN/ENB--> gated_ring
 |        ^ POL, D[4:0], CKE   ^ ARM, TRIM[1:0]                  |                          ^ RUN   | TAP
 |        |                    |        RUNQ --> level_shifter --+--------------------------+       v
 +--> sequencer (RTL) <----CNT[3:0]---- schmitt_buf x4 <----Q[3:0]---- tspc_counter <-------------+
```

## Results

Every figure below comes from the schematic (transistors with junction areas
and estimated wire loads, no layout yet), simulated in ngspice 45 by
`signoff run signoff/droop_probe.toml` (the CI run of 2026-12-23 on a clean clone, 24 minutes on 8 cores).
Each row is measured at tt (27 C), ss_cold (-20 C, VDDQ 1.08 V) and ff_hot
(100 C, VDDQ 1.32 V) unless it says otherwise.

Figures are given as VRAIL 0.90 V / 1.32 V where a row has both rail ends.
"none" means no window reached the ring, so the row has no value there.

| Row (figure) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gated_count_match (match.count_error) | at most 2 toggles | 0 / 1 | none / 1 | 1 / 0 | open at ss_cold, 0.90 V |
| count_match_mismatch (match.within_2), ss_cold, 0.90 V, 30 samples | at least 0.96 | | 1 of 30 met, 26 opened no window | | open |
| count_monotonic (steps.min_rise_counts), tt | at least 1 count | -55 | | | open: 0.90 V has no clean window; 0.96 to 1.32 V rise 10, 12, 14, 16, 18, 20, 21 |
| window_width (window.width_ps) | 150 to 250 ps | 32 / 219 | none / 194 | 186 / 190 | open at 0.90 V |
| window_edges (window.edge_ps) | at most 30 ps | none / 25.6 | none / 27.8 | 43.7 / 24.6 | open at 0.90 V |
| window_width_high_rail (own row, window.width_ps at 1.32 V) | 150 to 250 ps | 219 | 194 | 190 | met |
| power (power.total_uw), tt, 1.2 V, 100 MHz | at most 300 uW | 123.6 (VDDQ 39.5, VRAIL 84.1) | | | met |
| function_typical (chain.count_error), tt | at most 2 toggles | 0 / 0 | | | met |
| function_readout (chain.readout_error) | 0 counts | 0 / 0 | 0 / 0 | 0 / 0 | met |
| startup (startup.count_error), both supply orders | at most 2 toggles | 0, 0 | 0, 0 | 0, 0 | met |
| sequencer_bench (seq_bench.failures) | 0 | 0 (273 checks) | | | met |
| sequencer_reset (seq_bench.reset_unknown_bits) | 0 | 0 | | | met |
| delay_step (own row, delay_line.step_min_ps) | at least 1 ps | 42.3 | 59.1 | 24.1 | met |
| delay_range (own row, delay_line.range_ps) | at least 1000 ps | 1485 | 2547 | 1024 | met |
| hold_1us (hold.count_shift) at 100 C, stretch | at most 1 count | 0 | windows split at 0.90 V, no value | 0 | printed only |
| model_voltage_error, model_agreement, insensitive_range | | | | | open: the model is not built |
| flow_clock, flow_setup_slack, flow_hold_slack, flow_route_violations | | | | | open: the flow is not built |

The chain bench also prints the CLKD-to-CNT delays that the sequencer's
constraints will take: 0.04 to 1.59 ns at tt, 1.28 to 1.85 ns at ss_cold
(1.32 V) and 0.03 to 1.83 ns at ff_hot (earliest first change to latest last
change of CNT after a capturing CLKD edge). At ss_cold, 1.32 V, and ff_hot,
0.90 V, the latest change comes after the 1.8 ns that the plan budgets, so the
capture filter is relied on there. At ss_cold, 0.90 V, the chain's burst counted
no toggle against 3 in the continuous reference: the readout is exact (0 read
for 0 ring edges), but the windows there are too weak to move the ring, which
is the open window fault again. The free-running ring measured 1.34 GHz at tt, 1.2 V (scratch
run with a standard-cell driver), below the plan's 2.1 to 2.4 GHz; the design
note "Ring slower than planned" gives the reason.

## Using it

You need ngspice 45, Icarus Verilog 13, Python 3 with numpy and pytest, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a
`signoff` run whose last line reads `SIGNOFF PASS` is signed off; this first cut
ends `SIGNOFF OPEN`, with every open item listed in `signoff/pending`.

Run the whole channel with the sequencer at typical (one clearing sequence and a
32-window burst at VRAIL 0.90 and 1.32 V); it prints the accumulated count, the
continuous reference and the window at the ring's gates:

    make rtl && signoff sim signoff/droop_probe.toml chain --corner tt

Run the tests (the counting code's unit tests, the sequencer's Icarus bench and
the whole sign-off, which takes about 25 minutes on 8 cores):

    make test

## Blocks

| Block | File | Domain | MOS |
|---|---|---|---|
| delay_line | cells/delay_line.spice | VDDQ | 189 |
| one_shot | cells/one_shot.spice | VDDQ | 20, 1 rppd |
| level_shifter (two) | cells/level_shifter.spice | VDDQ to VRAIL | 10 |
| gate_driver | cells/gate_driver.spice | VRAIL | 24 |
| gated_ring | cells/gated_ring.spice | VRAIL | 40 |
| tspc_counter | cells/tspc_counter.spice | VRAIL | 72 |
| schmitt_buf (four) | cells/schmitt_buf.spice | VRAIL to VDDQ | 16 |
| sequencer | rtl/sequencer.sv | VDDQ logic | RTL, run under d_cosim |

The gated ring has three stages: a NAND of the feedback and RUN, and two
inverter stages. Each stage is a clocked inverter (its enable devices next to
the output) followed by a transmission gate, so no node charges while the ring
holds. TAP is read by a small clocked inverter whose output holds like a ring
node, into a latch that is transparent in the window and holds between windows.
The design notes in `doc/notes/` record each failure met on the way, and
`doc/design_review.rst` the review of the plan.

## Benches and CPU time

Each bench is a plain ngspice deck in `benches/` with a post script
(`benches/counting.py`) where it counts toggles, except `chain`, which is a
command (`benches/chain.py`) because a compiled sequencer runs once a process,
and `seq_bench`, which runs the Icarus testbench. The CPU times below are from
the CI run named above (one ngspice thread a run).

| Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| match (6 corner points and 30 mismatch samples) | 36 | 2.4 min | 86 min |
| chain | 6 | 5.7 min | 34 min |
| hold (1 us hold, clock stopped in the hold) | 3 | 2.7 min | 8 min |
| startup | 3 | 5.6 min | 17 min |
| steps | 1 | 16 min | 16 min |
| delay_line | 3 | 2.6 min | 8 min |
| power | 1 | 3.1 min | 3 min |
| window | 6 | 0.3 min | 1.5 min |
| whole `signoff run` | | | 174 CPU-min, 24 min on 8 cores |

## Still open

The list that CI prints is `signoff/pending`. In short: the window is sent as
one pulse through the shifter and driver and collapses near 200 ps at VRAIL
0.90 V, so window_width and window_edges fail there and the match rows fail at
ss_cold, 0.90 V (the chain and start-up benches use trim code 3 so that windows
reach the ring). The error model, the sequencer's OpenROAD flow, the ring's
layout, the datasheet, two review cases and three of the four planted faults are
not built yet.
