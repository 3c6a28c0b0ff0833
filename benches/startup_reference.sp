startup reference: the same power-up, then one continuous window from the cleared ring

.include $ROOT/cells/channel.spice
.param tlong=3.2n

* supplies from 0 V, VDDQ first, as in the gated run
VQ VDDQ 0 pwl(0 0 20n {vdd})
VR VRAIL 0 pwl(0 0 20n 0 40n {vrail})
VB VDDB 0 {vdd}

* quiet-domain pins held still
XCLK CLK 0 VDDB 0 sg13g2_buf_1
XCKE CKE 0 VDDB 0 sg13g2_buf_1
XARM ARM 0 VDDB 0 sg13g2_buf_1
XPOL POL 0 VDDB 0 sg13g2_buf_1
XD4 D4 0 VDDB 0 sg13g2_buf_1
XD3 D3 0 VDDB 0 sg13g2_buf_1
XD2 D2 0 VDDB 0 sg13g2_buf_1
XD1 D1 0 VDDB 0 sg13g2_buf_1
XD0 D0 0 VDDB 0 sg13g2_buf_1
XT1 TRIM1 0 VDDB 0 sg13g2_buf_1
XT0 TRIM0 0 VDDB 0 sg13g2_buf_1

* four clearing windows with RUN low, then one long window
* The windows enter the start shifter while the stop shifter's input stays low.
VWIN winsrc 0 pwl(0 0 49n 0 49.03n {vdd} 49.53n {vdd} 49.56n 0 51n 0 51.03n {vdd} 51.53n {vdd} 51.56n 0
+ 53n 0 53.03n {vdd} 53.53n {vdd} 53.56n 0 55n 0 55.03n {vdd} 55.53n {vdd} 55.56n 0
+ 59n 0 59.03n {vdd} {59.03n+tlong} {vdd} {59.06n+tlong} 0)
XSI SI winsrc VDDB 0 sg13g2_buf_1
XSIB SIB winsrc VDDB 0 sg13g2_inv_1
XPI PI 0 VDDB 0 sg13g2_buf_1
XPIB PIB 0 VDDB 0 sg13g2_inv_1
VRUN runsrc 0 pwl(0 0 57.5n 0 57.53n {vdd})
XRQ RUNQ runsrc VDDB 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDB 0 sg13g2_inv_1

XCH CLK CKE POL D4 D3 D2 D1 D0 ARM TRIM1 TRIM0 RUNQ RUNQB S SB P PB SI SIB PI PIB
+ CLKD CNT3 CNT2 CNT1 CNT0 VDDQ VRAIL 0 channel

.save v(xch.en) v(xch.tap)
.tran 10p {63n + tlong} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup_reference v(xch.en) v(xch.tap)
.endc
