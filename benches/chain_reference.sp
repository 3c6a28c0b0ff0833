chain reference: the same channel from the cleared ring, one continuous window

.include $ROOT/cells/channel.spice
.param tlong=6.4n

* supplies, ramped from 0 V
* The operating point failed at ss_cold, 0.90 V, so the run starts from 0 V
* with uic; the sequencer's reset and the clearing windows come after the ramp.
VQ VDDQ 0 pwl(0 0 2n {vdd})
VR VRAIL 0 pwl(0 0 2n {vrail})
VB VDDB 0 pwl(0 0 2n {vdd})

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
VT0 t0src 0 {vdd}
XT1 TRIM1 0 VDDB 0 sg13g2_buf_1
XT0 TRIM0 t0src VDDB 0 sg13g2_buf_1

* four clearing windows with RUN low, then one long window
* The window enters the start shifter while the stop shifter's input stays low.
* The clearing windows are 500 ps wide, because 200 ps ones do not reach the
* ring at VRAIL 0.90 V and ss_cold.
VWIN winsrc 0 pwl(0 0 3n 0 3.03n {vdd} 3.53n {vdd} 3.56n 0 5n 0 5.03n {vdd} 5.53n {vdd} 5.56n 0
+ 7n 0 7.03n {vdd} 7.53n {vdd} 7.56n 0 9n 0 9.03n {vdd} 9.53n {vdd} 9.56n 0
+ 11n 0 11.03n {vdd} {11.03n+tlong} {vdd} {11.06n+tlong} 0)
XSI SI winsrc VDDB 0 sg13g2_buf_1
XSIB SIB winsrc VDDB 0 sg13g2_inv_1
XPI PI 0 VDDB 0 sg13g2_buf_1
XPIB PIB 0 VDDB 0 sg13g2_inv_1
VRUN runsrc 0 pwl(0 0 10n 0 10.03n {vdd})
XRQ RUNQ runsrc VDDB 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDB 0 sg13g2_inv_1

XCH CLK CKE POL D4 D3 D2 D1 D0 ARM TRIM1 TRIM0 RUNQ RUNQB S SB P PB SI SIB PI PIB
+ CLKD CNT3 CNT2 CNT1 CNT0 VDDQ VRAIL 0 channel

.save v(xch.en) v(xch.tap)

.control
set wr_singlescale
set wr_vecnames
tran 10p 22n uic
wrdata chain_reference v(xch.en) v(xch.tap)
.endc
