Sequencer timing in the stock flow
==================================

The sequencer runs through the kit's stock OpenROAD flow (``make flow``,
``flow/run.py``) at 2.0 ns on clk and clk_d, timed at the slow and fast
Liberty corners with 5% derates early and late. The first cut of the RTL did
not close there. Three things failed, and each needed its own change.

CNT capture window
------------------

CNT changes between 0.03 ns and 1.93 ns after a rising CLKD, the chain
bench's spread over all corners. That leaves 0.10 ns in which CNT is steady
around the capturing edge. The kit's sg13g2_dfrbpq flip-flop needs more than
that at the slow corner (setup 0.19 ns and hold -0.05 ns for a sharp edge on
D), so no clock insertion delay and no hold buffering can close both checks.
In the first run the capture flop had a hold slack of -0.10 ns at the same
time as a setup slack of 0.00 ns at the slow corner.

CNT is now sampled by a latch that is transparent while clk_d is low and
closes on the rising edge (sg13g2_dllrq, setup about 0.13 ns and hold about
-0.11 ns at the slow corner), followed by a latch that is transparent while clk_d is high.
The pair behaves as the flop did, and the sequencer bench passes unchanged.
The capture enable is gone, because the state machine reads the capture only
from the settle state on.

Logic depth in the clk_d domain
-------------------------------

At the slow corner the window counter's 16-bit compare with zero and the
accumulator's step filter, add and carry took more than the period. The first
run left -0.23 ns on the window counter, and the floorplan's estimate after
the latch change was -0.64 ns into the upper accumulator bits. Three changes
to the RTL remove these paths:

- ``remaining_zero`` holds ``remaining == 0`` in a register, set one cycle
  ahead (``remaining == 1`` on a decrement), so no 16-bit compare lies in
  front of the counters.
- The carry out of the low accumulator bits is registered, and the upper 16
  bits count on the following edge. The last carry lands on the edge that
  toggles done, so the count that crosses into the clk domain is whole.
- The low sum adds only the step's two low bits, because only steps of 0 to 3
  are added.

Clock insertion delay
---------------------

The kit's Liberty limits fan-out to 8 on clock nets too. With a
CTS_BUF_DISTANCE of 100 um the tree's root drove 16 buffers. At 50 um the
tree is three levels deep and within the limit, but its insertion delay at the
slow corner is up to 0.51 ns, against the design review's budget of 0.25 ns
for clk_d. With that tree the sample latches need about 0.24 ns of hold delay
at the slow corner, which leaves them with almost no setup margin, and the
flow's timing repair adds no hold delay ahead of a latch that borrows time
(it sees a setup slack of zero there). ARM, RUN and CKE, which leave
falling-edge registers, arrived 0.10 to 0.12 ns too late for a 0.2 ns output
budget.

The flow now gives these registers clock branches of their own, straight from
the clock ports, after the tree is built (``flow/clock_branches.tcl``): the
eight sample latches on an sg13g2_buf_8, ARM and RUN on an sg13g2_buf_4, and
CKE on an sg13g2_buf_4. The stock timing repair then runs against the
finished clock network. The sample latches see about 0.2 ns of insertion delay
at the slow corner and 0.08 ns at the fast corner, and the rest of clk_d keeps
its tree of up to 0.51 ns.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Clock period, clk and clk_d
     - 2.0 ns
   * - Worst setup slack, slow and fast
     - 0.000 ns (the sample latches, which borrow, so the timer reports zero)
   * - Unused time borrow at the sample latches, slow corner
     - 0.05 ns
   * - Worst setup slack at a flip-flop, slow corner
     - 0.11 ns
   * - Worst hold slack, slow and fast
     - 0.011 ns (the sample latches, slow corner)
   * - Routing violations
     - 0
   * - Standard-cell area, without fill
     - 12434 um2 in a 140.2 x 136.1 um core (19073 um2)

Note that the sample latches close with about 0.06 ns to spare at the slow
corner in all (0.05 ns of borrow and 0.01 ns of hold), so a change to the
floorplan or to the CNT input buffers must be followed by a look at
``cnt_sample`` in the final timing.

Power
-----

The flow's estimate at 100 MHz, typical corner, with both clocks running
without a gap is 1444 uW, far above the 40 uW that the architecture budgets.
Most of it is clocking. The clock tree takes 42%, and the sequential cells
take 48%, mostly as internal power at their clock pins. The budget assumes that
clk is gated outside set-up and read-out and that the upper count bits are
clocked only on carries. The RTL gives the upper bits an enable, not a gated
clock, and gates neither clock, so the budget is not met.
