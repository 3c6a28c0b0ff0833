hold: counter and ring through a 1 us hold

* run modes: 0 windows back to back, 1 with a 1 us hold after the eighth window, 2 trim trial
.param mode=2 trim=0 hold=1u
.param vsearch=1.11
.param gap={mode == 1 ? hold : 0.1n}

* supplies
VQ VDDQ 0 {vdd}
VR VRAIL 0 {vsearch > 0 ? vsearch : vrail}

* window clock, stopped through the hold as CKE stops it
VCK ck 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
VCKE ckesrc 0 pwl(0 {vdd} 26.5n {vdd} 26.53n 0 {26.5n+gap} 0 {26.53n+gap} {vdd})
XCKG ckgated ck ckesrc VDDQ 0 sg13g2_and2_1
XCK CLKD ckgated VDDQ 0 sg13g2_buf_4

* arm, trim and run from standard cells
VARM armsrc 0 pwl(0 0 2.5n 0 2.53n {vdd} 26.5n {vdd} 26.53n {mode == 1 ? 0 : vdd}
+ {26.5n+gap} {mode == 1 ? 0 : vdd} {26.53n+gap} {vdd} {42.5n+gap} {vdd} {42.53n+gap} 0)
XARM ARM armsrc VDDQ 0 sg13g2_buf_1
VT1 t1src 0 {vdd*floor(trim/2)}
VT0 t0src 0 {vdd*(trim-2*floor(trim/2))}
XT1 TRIM1 t1src VDDQ 0 sg13g2_buf_1
XT0 TRIM0 t0src VDDQ 0 sg13g2_buf_1
VRUN runsrc 0 pwl(0 0 10n 0 10.03n {vdd})
XRQ RUNQ runsrc VDDQ 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDQ 0 sg13g2_inv_1

* window path, ring and counter
XOS CLKD ARM TRIM1 TRIM0 S SB P PB VDDQ 0 one_shot
XLSS S SB SR VRAIL 0 level_shifter
XLSP P PB PR VRAIL 0 level_shifter
XLSR RUNQ RUNQB RUNR VRAIL 0 level_shifter
XDRV SR PR EN ENB VRAIL 0 gate_driver
XRING EN ENB RUNR TAP VRAIL 0 gated_ring
XCNT TAP Q3 Q2 Q1 Q0 VRAIL 0 tspc_counter

* readout loads
XSB3 Q3 CNT3 VRAIL VDDQ 0 schmitt_buf
XSB2 Q2 CNT2 VRAIL VDDQ 0 schmitt_buf
XSB1 Q1 CNT1 VRAIL VDDQ 0 schmitt_buf
XSB0 Q0 CNT0 VRAIL VDDQ 0 schmitt_buf
XL3 L3 CNT3 VDDQ 0 sg13g2_buf_1
XL2 L2 CNT2 VDDQ 0 sg13g2_buf_1
XL1 L1 CNT1 VDDQ 0 sg13g2_buf_1
XL0 L0 CNT0 VDDQ 0 sg13g2_buf_1

.save v(EN) v(TAP) v(Q0) v(Q1) v(Q2) v(Q3)

.control
set wr_singlescale
set wr_vecnames

* pick the trim code nearest 200 ps at 1.11 V
set startmode = ""
.include trim_search.inc

* run 16 windows back to back
alterparam mode = 0
reset
tran 10p 46n
wrdata hold_short v(EN) v(TAP) v(Q0) v(Q1) v(Q2) v(Q3)

* run the same 16 windows with the hold between the eighth and ninth
* The step may grow through the hold, where nothing switches.
alterparam mode = 1
reset
tran 10p 1.046u 0 1n
wrdata hold_long v(EN) v(TAP) v(Q0) v(Q1) v(Q2) v(Q3)
.endc
