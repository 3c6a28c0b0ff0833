* droop probe channel

* S SB P PB leave the one-shot; SI SIB enter the start shifter and PI PIB the
* stop shifter. A deck joins them by giving the same nets, or puts its own
* reference window between.
.subckt channel CLK CKE POL D4 D3 D2 D1 D0 ARM TRIM1 TRIM0 RUNQ RUNQB
+ S SB P PB SI SIB PI PIB CLKD CNT3 CNT2 CNT1 CNT0 VDDQ VRAIL VSS

* quiet domain
XDL CLK CKE POL D4 D3 D2 D1 D0 CLKD VDDQ VSS delay_line
XOS CLKD ARM TRIM1 TRIM0 S SB P PB VDDQ VSS one_shot

* crossing to the rail
* three identical shifters; start and stop also see identical loads
XLSS SI SIB SR VRAIL VSS level_shifter
XLSP PI PIB PR VRAIL VSS level_shifter
XLSR RUNQ RUNQB RUNR VRAIL VSS level_shifter

* sensed rail
XDRV SR PR EN ENB VRAIL VSS gate_driver
XRING EN ENB RUNR TAP VRAIL VSS gated_ring
XCNT TAP Q3 Q2 Q1 Q0 VRAIL VSS tspc_counter

* back to the quiet domain
XSB3 Q3 CNT3 VRAIL VDDQ VSS schmitt_buf
XSB2 Q2 CNT2 VRAIL VDDQ VSS schmitt_buf
XSB1 Q1 CNT1 VRAIL VDDQ VSS schmitt_buf
XSB0 Q0 CNT0 VRAIL VDDQ VSS schmitt_buf

.ends channel
