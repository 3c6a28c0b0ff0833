Design review
=============

The channel plan was reviewed before design work by readers who had only the
requirements and the plan. Each finding below is a failing case that they worked
through by hand. The table gives the fix that went into the design and the test
or run that covers it now. A later read of the plan added three cases, and a
second round, on the first cut and the revised window, added seven more. A
third round, on ring-phase capture and the CPU budget, added five, and a
fourth, on a rail that moves while a window forms, five more. The last two
rows are faults found later in the built channel.
"Pending" means the covering test is not built yet and the item stands in
``signoff/pending``. "Not yet built" marks a case whose part (ring-phase
capture, the moving-rail readout and its recorded run) is still to come, so
nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The CLKD edge that captures CNT also opens the next window. At ff_hot its
       first count reaches CNT about 0.2 ns later, and at ss_cold, 0.90 V, a
       0111 to 1000 ripple can still move at 1.8 ns. A read inside the ripple
       (0110, 0100, 0000) adds 9 to 15 counts.
     - high
     - The sequencer accepts d = (CNT - previous) mod 16 only from 0 to 3 and
       otherwise keeps the previous CNT. Two captures follow the last window.
     - ``make seq-test`` (every ripple intermediate at the capture edge);
       function_readout at every corner and rail end; the chain bench prints
       the CLKD-to-CNT delays (``clkd_cnt_min_ns``, ``clkd_cnt_max_ns``), and
       the flow bench times CNT with them (flow_setup_slack, flow_hold_slack).
   * - Reset during a burst stops CLKD, so synchronous clk_d registers keep ARM
       high and a half-full accumulator, and every later code is off by one.
     - high
     - Every clk_d register resets asynchronously from ``rst_n``, released
       through two clk_d flops. Both ends of each toggle reset alike.
     - ``make seq-test`` (reset in the middle of a burst, then a fresh burst);
       sequencer_reset row.
   * - The power row cannot see the sequencer, which runs as RTL in ngspice,
       yet its flops take about 150 uW at 100 MHz.
     - high
     - The power row measures the channel's transistors. The sequencer's
       power is estimated by the flow and given beside it. The estimate is far
       over the 40 uW budget, because neither clock is gated yet (design note
       "Sequencer timing in the stock flow").
     - power bench; the flow bench's ``power_uw`` (no row).
   * - dt of 8 ps at the top of the ring band fails gated_count_match at
       1.32 V (64 x 2.95 GHz x 8 ps is 1.5 toggles, plus rounding).
     - medium
     - Both runs start from the cleared ring, so the error is at most
       ceil(64 f dt). The ring came out at 1.34 GHz at tt, 1.2 V, which leaves
       more room for dt than the plan's band.
     - match bench (gated_count_match, count_match_mismatch) at every corner.
   * - A NAND forced high through the hold charges its output and kicks the
       held stage when the window opens, and nothing clears extra edges after
       power-up.
     - medium
     - The NAND is power-gated like the inverters. Its other input is RUN,
       held low through four clearing windows.
     - startup bench in both supply orders; every count bench starts from the
       cleared ring.
   * - The delay line covers 1.24 ns at tt and 0.9 ns at ff_hot, so part of a
       2 ns cycle can never be sampled.
     - medium
     - POL picks the clock edge ahead of the line, and the line covers 1.0 ns
       or more at ff_hot.
     - delay_line bench (own rows for the smallest step and the range).
   * - 15 ps edges into 25 to 40 fF are below the kit's floor at ss_cold,
       0.90 V, and a driver that meets 30 ps takes about 100 uW.
     - high
     - EN and ENB stay under 25 fF each (small transmission gates and enables).
       Edge budget 15 ps at tt and ff_hot and 25 ps at ss_cold. Driver budget
       100 uW.
     - window bench (window_edges) at both rail ends; power bench.
   * - The steps bench did not fix the ring's start phase, so a true rise of
       1.1 counts can read 0 by rounding.
     - medium
     - Every rail step starts from the cleared ring.
     - steps bench (count_monotonic, and model_agreement, where the model
       starts from the phase that the cleared ring opens at, and from the
       TAP level that clearing leaves: its first crossing of phase 0 makes
       no rise, which the free runs measure; design note "Window error in
       the ring model").
   * - At 2.0 GHz and a 170 ps window the last step rises 1.02 counts, so
       0.15 ps of rail-dependent window change breaks count_monotonic.
     - medium
     - Window trimmed near 200 ps. The three-stage ring speeds up about 10%
       per 60 mV near 1.32 V, against the plan's 4.5%, so the rise per step is
       about 2 counts.
     - steps bench, which prints the window width at each step.
   * - 30 mismatch runs, six chain runs and three startup runs cost 265
       CPU-minutes or more, over CI's limit on 2 cores.
     - high
     - Every bench is costed from a measured run. Chain bursts are 32
       windows, start-up bursts 16.
     - The README's table of CPU per bench.
   * - The previous-count register is never loaded from the counter, so a
       counter that powers up at 9 loses counts until it wraps.
     - high
     - Before every burst, after the clearing windows, the sequencer loads the
       previous CNT unconditionally and zeroes the accumulator.
     - ``make seq-test`` (all 16 power-up values of the counter).
   * - The ring is cleared only after reset, but its held state does not
       survive a long gap between bursts, so a later burst can start with
       several edges.
     - medium
     - The sequencer fires the clearing windows before every burst.
     - ``make seq-test`` (a second burst after the counter was disturbed);
       the second_burst bench (own row second_burst_match), which starts a
       16-window burst from a ring forced to hold three edges and prints
       ``edges_at_start``.
   * - A rail that moves during the hold can push a held mid-rail node across
       TAP's threshold and add a count.
     - medium
     - TAP is read by a clocked inverter into a latch that holds between
       windows, so nothing after the ring can switch during a hold, whatever
       the rail does.
     - The rail_step bench (own row rail_step_match): 32 windows whose rail
       steps between 0.90 and 1.32 V in the holds against 16 windows at each
       static rail, at every corner.
   * - One 200 ps pulse crosses the shifter and six rail stages with 60 to
       100 ps edges at VRAIL 0.90 V. It arrives 30 ps wide at tt and not at
       all at ss_cold, and five transistor rows and the mismatch row fail.
     - high
     - Two-edge window. The one-shot makes a start level S and a stop level
       P (S through the trimmed delay), two identical shifters carry them,
       and the window NAND at the head of the gate driver forms the window on
       the rail.
     - window bench (window_width, window_edges), match bench
       (gated_count_match, count_match_mismatch) and steps bench
       (count_monotonic), at both rail ends and every corner.
   * - The first cut called 52/34 ps edges the kit's floor at ss_cold, 0.90 V.
       It was an unfingered 16/8 um stage, and behind such a stage even a
       fingered final stage gives 46/48 ps.
     - high
     - Every driver stage is fingered, the last two at a fan-out of about 1.5
       and the earlier ones near 2.5. The design note "Gate driver skew and
       edges" gives the new figures.
     - window bench (window_edges) at every corner and both rail ends; power
       bench.
   * - The match bench's gated run passed through a bench or2 and nor2 that
       widened the window, and the reference added a constant 50 ps.
     - medium
     - The gated deck drives the shifters from the one-shot alone. The
       reference deck feeds a long start level to the start shifter from kit
       cells, with its length set from a 2 ns probe run of the same deck and
       run once more with its own error taken off where it is still more than
       1 ps off.
     - match bench, own row reference_length (``reference_error_ps`` within
       3 ps) at every corner.
   * - EN carried 2.2 um of NMOS gate and ENB 2.8 um of PMOS on x1 and x2, a
       kick of fixed sign at every window edge. The per-window phase error then
       alternates from stage to stage, which a circle map over one stage
       misses.
     - high
     - The enables and transmission gates were resized until the mean kick on
       the h nodes is within 4 mV at every corner (design note "Enable charge
       on the held nodes"). The core bench prints ``held_step_mv``. The model
       over one ring period takes the measured error of one window against
       the phase at which it opens (design note "Window error in the ring
       model").
     - core bench (``held_step_mv``, no row); model bench
       (model_voltage_error, insensitive_range); ``make core-sweep``, recorded
       in the note "Lock widths against the core".
   * - The W = 2 tau lock falls near 1.30 to 1.32 V at tt, inside the top
       60 mV step, which rose by one count in the first cut.
     - medium
     - The rise is budgeted with the widest lock in the step taken off, and
       the balance above narrows the lock.
     - steps bench (count_monotonic); ``make core-sweep`` (2 mV steps, 5 mV
       from 1.26 to 1.32 V), recorded in the note "Lock widths against the
       core".
   * - The new parts added naively bring the sign-off to about 305
       CPU-minutes, over the 240 that a 30-minute CI on 8 cores allows.
     - medium
     - rail_step runs from the one-shot to the counter only, the second
       burst runs at tt alone with 16 windows, and no run is to exceed 15
       minutes.
     - The README's table of CPU per bench.
   * - Three stage cells in a row give stage wires of 1, 1 and 2 pitches,
       and the suggested layout fault (a transmission gate's PMOS at the NMOS
       width) changes nothing, since both were 0.8 um.
     - medium
     - Stage 2 is centred above stages 0 and 1, so all three stage wires are
       17.1 um. The planted fault draws stage 1's transmission-gate PMOS at
       half width.
     - gated_ring.toml: DRC, LVS and core_count_match on the drawn core at
       every corner; the fault ``gated_ring_half_tg_pmos`` is caught by LVS.
   * - Two reader and latch chains on LEN, three latches' enables and three
       buffers switching every window add about 12 uW to a channel that takes
       298.3 of 300 uW at tt, 1.2 V, 100 MHz and delay code 63, so the power
       row fails.
     - high
     - PH readers with the TAP reader's input devices and 0.2/0.3 um
       enables, and three read latches opened by a static READ level, so they
       and their buffers switch twice a burst. The capture's budget is 3 uW
       and waits for margin in the gate driver.
     - Not yet built. The power row will hold it, with the capture's share
       printed by the power bench.
   * - Moving the TAP latch to a slower enable branch takes away the drive
       that lets it flip inside one window at ss_cold, 0.90 V, and a branch of
       inverters cannot open before EN and close after it at every corner.
     - high
     - The TAP latch stays on EN and ENB. A driver that moves any load off
       them must show that load's lead and lag against EN at every corner and
       in the 30 mismatch samples.
     - gated_count_match and count_match_mismatch, with the latch on EN and
       ENB as signed off. The window bench's lead and lag are not yet built,
       because no branch exists.
   * - Four clearing windows (0.97 ns at ss_cold, 0.90 V) are shorter than the
       three transitions that a clear from k = 3 needs (about 1.28 ns), so a
       phase read after clearing would flag ordinary bursts.
     - medium
     - Clear with 8 windows, run the several-edge second burst at ss_cold too,
       and judge the phase read against the node voltages at EN's closing
       crossing.
     - Not yet built (the sequencer still clears with 4 windows, and
       chain.phase_readout_error does not exist). second_burst_match covers
       the clear at tt today.
   * - The Icarus shim carries 32 bits a port and the co-simulation top already
       uses 31 in and 31 out, so the phase bits do not fit, and they settle near
       1.9 ns after CLKD at ss_cold, 0.90 V, with the setup slack at 0.000 ns.
     - medium
     - A second input and output vector on the co-simulation top, input
       delays and a multicycle exception for the phase bits, and the fine
       count formed over two clk cycles.
     - Not yet built. The chain bench and flow_setup_slack and
       flow_hold_slack will cover it.
   * - The CPU budget does not close on the model alone, and the CPU table
       gave wall spans on a shared machine, not CPU time.
     - medium
     - Every bench is costed from the user and system time of a single run,
       the model's block runs and every long deck are cut without moving
       their rows, and new parts are costed before they are built.
     - The README's CPU table in CPU-minutes; the whole clean-clone
       ``.ci/run`` under ``/usr/bin/time -v`` on two cores.
   * - The recorded run's first rail, a 250 MHz sine, turns by half a cycle
       between windows 2 ns apart, so the windows at one code see +a and -a in
       turn and both readings return the mean rail at every code.
     - high
     - The recorded rail repeats every 2 ns: 1.08 V plus 60 mV at 500 MHz and
       20 mV at 1.5 GHz.
     - Not yet built (``make waveform`` and the readout's unit test with a
       waveform made by the model).
   * - A 16-node exact solve of a code sweep is ill-conditioned: codes 125 ps
       apart under a 200 ps window multiply the count's quantisation by about
       2.6, and by 5 to 7 with the slope term.
     - high
     - The rail is fitted as a few harmonics of the window clock by least
       squares, the readout prints its noise gain, and both readings are
       judged against the rail averaged over each code's still window.
     - Not yet built (``model/readout.py`` and its unit tests, and the
       ``make waveform`` record).
   * - Halving the window's change by cutting the rail-powered latency alone
       conflicts with the edge and power targets: a three-stage taper saved
       110 ps but gave 51 to 65 ps edges.
     - high
     - Measure each stage's share of dL/dV first; steady the latency with
       stages whose delay rises with the rail where cutting it costs edges or
       power; where both targets forbid half, the attempt note says why.
     - Pending. The window_slope rows (window_slope.slope_ps_per_mv at each
       corner) stand in ``signoff/pending``, and ``make driver-stages`` gives
       the stage table in the design note "Window edges at ss_cold, attempt 4:
       a new driver topology"; the driver is not changed yet.
   * - The first scratch ramp began 350 ps before the window's centre, but at
       ss_cold the opening edge leaves the shifter about 490 ps before it, so
       part of its transit saw a still rail.
     - medium
     - The ramp starts W + L before the centre, L the latency from S to EN,
       with the span centred in the rail's range, at the window bench's trim
       code, and dL/dV is given in ps/mV.
     - window_slope at every corner: it prints the share of the opening
       transit that each ramp covers (all of it at every corner) and fails
       where a ramp loses its window.
   * - The sequencer steps the code by one with POL as bit 5, so a 16-code
       scan covers about 770 ps of one POL half at tt, not the period.
     - low
     - The recorded run drives 16 codes spread over both POL halves, one
       burst each, and records each code's measured phase.
     - Not yet built (``make waveform``).
   * - The power bench ran delay code 16 alone. The line's power rises with
       the code, and codes 31 and 63 took 302.0 and 302.3 uW at tt.
     - high
     - Smaller delay steps and gates: 298.3 uW at code 63.
     - power, at codes 16, 31 and 63.
   * - The documents gave window_edges as missed at ss_cold alone, but slow
       transistors at 0.90 V also miss at 100 C and at VDDQ 1.32 V.
     - low
     - The datasheet and the pending row name those misses.
     - window_edges at ss_cold. Not covered at the other crossings.
