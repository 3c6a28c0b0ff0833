rail_step: windows whose rail steps between 0.90 and 1.32 V in the holds

* run modes: 0 rail moving, 1 static 0.90 V, 2 static 1.32 V, 3 trim trial
.param mode=3 trim=0 vsearch=1.11
.param vlow={mode == 3 ? vsearch : mode == 2 ? 1.32 : 0.90}
.param vhigh={mode == 3 ? vsearch : mode == 1 ? 0.90 : 1.32}
.param counted={mode == 0 ? 32 : 16}
.param tarmoff={mode == 3 ? 10.5e-9 : 10.5e-9 + counted*2e-9}

* supplies
* After every counted window the rail steps halfway through the hold, so the
* moving run has its even windows at 0.90 V and its odd ones at 1.32 V.
VQ VDDQ 0 {vdd}
VR VRAIL 0 pwl(0 {vlow} 12.4n {vlow} 12.45n {vhigh} 14.4n {vhigh} 14.45n {vlow} 16.4n {vlow}) r=12.4n

* 500 MHz window clock
VCK ck 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
XCK CLKD ck VDDQ 0 sg13g2_buf_4

* arm, trim and run from standard cells
* ARM rises and falls while CLKD is low; four clearing windows come first.
VARM armsrc 0 pwl(0 0 2.5n 0 2.53n {vdd} {tarmoff} {vdd} {tarmoff+30p} 0)
XARM ARM armsrc VDDQ 0 sg13g2_buf_1
VT1 t1src 0 {vdd*floor(trim/2)}
VT0 t0src 0 {vdd*(trim-2*floor(trim/2))}
XT1 TRIM1 t1src VDDQ 0 sg13g2_buf_1
XT0 TRIM0 t0src VDDQ 0 sg13g2_buf_1
VRUN runsrc 0 pwl(0 0 10n 0 10.03n {vdd})
XRQ RUNQ runsrc VDDQ 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDQ 0 sg13g2_inv_1

* one-shot to counter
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

.save v(EN) v(TAP)

.control
set wr_singlescale
set wr_vecnames

* pick the trim code nearest 200 ps at 1.11 V
set startmode = ""
.include trim_search.inc

* rail moving, then each rail held
alterparam mode = 0
reset
tran 10p 78n
wrdata rail_step_moving v(EN) v(TAP)
alterparam mode = 1
reset
tran 10p 46n
wrdata rail_step_low v(EN) v(TAP)
alterparam mode = 2
reset
tran 10p 46n
wrdata rail_step_high v(EN) v(TAP)
.endc
