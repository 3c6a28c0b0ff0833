model phase: the ring and its gate driver, windows set by the bench

* supplies
VQ VDDQ 0 {vdd}
VR VRAIL 0 {rail}

* start, stop and run levels from kit cells in the quiet domain
XS S srsrc VDDQ 0 sg13g2_buf_1
XSB SB srsrc VDDQ 0 sg13g2_inv_1
XP P prsrc VDDQ 0 sg13g2_buf_1
XPB PB prsrc VDDQ 0 sg13g2_inv_1
XRQ RUNQ runsrc VDDQ 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDQ 0 sg13g2_inv_1

* window path from the shifters on, TAP loaded like the counter's input
XLSS S SB SR VRAIL 0 level_shifter
XLSP P PB PR VRAIL 0 level_shifter
XLSR RUNQ RUNQB RUN VRAIL 0 level_shifter
XDRV SR PR EN ENB VRAIL 0 gate_driver
XRING EN ENB RUN TAP VRAIL 0 gated_ring
XTAP TAPB TAP VRAIL 0 sg13g2_inv_2

.save v(EN) v(TAP) v(xring.h0) v(xring.h1) v(xring.h2)
