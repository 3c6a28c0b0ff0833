Sequencer in ngspice
====================

The Icarus interface of ``d_cosim`` carries at most 32 bits a port, so one input
vector cannot hold every pin with a 16-bit N. The co-simulation top narrows N to
11 bits, and a deck can ask for at most 2047 windows a burst.

The interface sets every input to 0 before the flops wait on an edge. A deck
that holds RST_N low from 0 V would leave the clk_d flops unknown, because CLKD
is stopped. The co-simulation top pulses the reset once at start-up.

A compiled design runs once a process: a second ``tran`` in the same ngspice run
stops with "This VVP simulation has already run". The chain bench therefore runs
its gated deck and its continuous reference in two ngspice processes, through
``benches/chain.py``.
