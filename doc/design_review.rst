Design review
=============

The channel plan was reviewed before design work by readers who had only the
requirements and the plan. Each finding below is a failing case that they worked
through by hand. The table gives the fix that went into the design and the test
or run that covers it now. A later read of the plan added the three cases at the
end. "Pending" means the covering test is not built yet and the item stands in
``signoff/pending``.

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
       the CLKD-to-CNT delays (``clkd_cnt_min_ns``, ``clkd_cnt_max_ns``).
   * - Reset during a burst stops CLKD, so synchronous clk_d registers keep ARM
       high and a half-full accumulator, and every later code is off by one.
     - high
     - Every clk_d register resets asynchronously from ``rst_n``, released
       through two clk_d flops. Both ends of each toggle reset alike.
     - ``make seq-test`` (reset in the middle of a burst, then a fresh burst).
       The sequencer_reset row is pending with the full bench.
   * - The power row cannot see the sequencer, which runs as RTL in ngspice,
       yet its flops take about 150 uW at 100 MHz.
     - high
     - The power row measures the channel's transistors. The sequencer gates
       its wide registers with enables and is to be estimated by the flow.
     - power bench. The flow's estimate is pending.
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
     - steps bench (count_monotonic). The model's part is pending.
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
     - ``make seq-test`` (a second burst after the counter was disturbed).
       A chain case that starts the second burst from a ring set to several
       edges is pending.
   * - A rail that moves during the hold can push a held mid-rail node across
       TAP's threshold and add a count.
     - medium
     - TAP is read by a clocked inverter into a latch that holds between
       windows, so nothing after the ring can switch during a hold, whatever
       the rail does.
     - A bench that moves VRAIL between windows is pending.
