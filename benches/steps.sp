steps: 64 windows from the cleared ring at one step of the rail

.param trim=0 nwin=64 vstep=0.9
.param tarmoff={10.5e-9 + nwin*2e-9}

* supplies
VQ VDDQ 0 {vdd}
VR VRAIL 0 {vstep}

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

* window path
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

.save v(EN) v(TAP) v(VRAIL)

.control
set wr_singlescale
set wr_vecnames
tran 10p 140n
wrdata steps v(EN) v(TAP)
.endc
