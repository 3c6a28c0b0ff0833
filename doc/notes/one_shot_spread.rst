One-shot width spread and trim
==============================

A chain of short-channel inverters as the one-shot's delay gave a width ratio of
about 2.2 between ss_cold (VDDQ 1.08 V) and ff_hot, beyond what four trim codes
cover. The delay is now an rppd resistor into gate capacitance, so most of the
width follows R and C. "One-shot spread from the stop detector" describes how
the gate delays around it were taken out of the window.

Trim capacitors first hung on NMOS switches to MIM capacitors. An open switch
left a floating node, and the operating point failed with "timestep too small".
The trim loads are now PMOS gate capacitors whose source and drain sit on the
TRIM pins, so every node is driven.

With ARM or CLKD at the bottom of the NAND stack the opening edge was slow at
ss_cold and made runt windows. CLKD now sits next to the output node and ARM at
the bottom of the start gate.
