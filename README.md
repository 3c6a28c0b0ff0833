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
`signoff run signoff/droop_probe.toml` (the run of @RUNDATE@, @RUNTIME@ on 8 cores).
Each row is measured at tt (27 C), ss_cold (-20 C, VDDQ 1.08 V) and ff_hot
(100 C, VDDQ 1.32 V) unless it says otherwise.

@RESULTS@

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
the whole sign-off, which takes about @WALL@ minutes on 8 cores):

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

@CPU@

## Still open

The list that CI prints is `signoff/pending`. In short: the window is sent as
one pulse through the shifter and driver and collapses near 200 ps at VRAIL
0.90 V, so window_width and window_edges fail there and the match rows fail at
ss_cold, 0.90 V (the chain and start-up benches use trim code 3 so that windows
reach the ring). The error model, the sequencer's OpenROAD flow, the ring's
layout, the datasheet, two review cases and three of the four planted faults are
not built yet.
