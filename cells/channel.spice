* droop probe channel

* WIN and WINB leave the one-shot, WS and WSB enter the window shifter. A deck
* joins them by giving the same nets, or puts its reference window between.
.subckt channel CLK CKE POL D4 D3 D2 D1 D0 ARM TRIM1 TRIM0 RUNQ RUNQB
+ WIN WINB WS WSB CLKD CNT3 CNT2 CNT1 CNT0 VDDQ VRAIL VSS

* quiet domain
XDL CLK CKE POL D4 D3 D2 D1 D0 CLKD VDDQ VSS delay_line
XOS CLKD ARM TRIM1 TRIM0 WIN WINB VDDQ VSS one_shot

* crossing to the rail
XLSW WS WSB WR VRAIL VSS level_shifter
XLSR RUNQ RUNQB RUNR VRAIL VSS level_shifter

* sensed rail
XDRV WR EN ENB VRAIL VSS gate_driver
XRING EN ENB RUNR TAP VRAIL VSS gated_ring
XCNT TAP Q3 Q2 Q1 Q0 VRAIL VSS tspc_counter

* back to the quiet domain
XSB3 Q3 CNT3 VRAIL VDDQ VSS schmitt_buf
XSB2 Q2 CNT2 VRAIL VDDQ VSS schmitt_buf
XSB1 Q1 CNT1 VRAIL VDDQ VSS schmitt_buf
XSB0 Q0 CNT0 VRAIL VDDQ VSS schmitt_buf

.ends channel
