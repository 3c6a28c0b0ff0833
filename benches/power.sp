power: whole channel at a 100 MHz window rate

* The power row sits close to its limit, so this deck keeps the tighter tolerance.
.option reltol=1e-4

.include $ROOT/cells/channel.spice

* supplies
* The bench's own standard cells run from VDDB, so VQ and VR carry the
* channel's current alone.
VQ VDDQ 0 {vdd}
VR VRAIL 0 {vrail}
VB VDDB 0 {vdd}

* 100 MHz clock, enabled while CLK is low
VCLK clksrc 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
XCLK CLK clksrc VDDB 0 sg13g2_buf_4
VCKE ckesrc 0 pwl(0 0 0.5n 0 0.53n {vdd})
XCKE CKE ckesrc VDDB 0 sg13g2_buf_1

* delay code 16, trim code 0
XPOL POL 0 VDDB 0 sg13g2_buf_1
VD4 d4src 0 {vdd}
XD4 D4 d4src VDDB 0 sg13g2_buf_1
XD3 D3 0 VDDB 0 sg13g2_buf_1
XD2 D2 0 VDDB 0 sg13g2_buf_1
XD1 D1 0 VDDB 0 sg13g2_buf_1
XD0 D0 0 VDDB 0 sg13g2_buf_1
XT1 TRIM1 0 VDDB 0 sg13g2_buf_1
XT0 TRIM0 0 VDDB 0 sg13g2_buf_1

* ARM from a falling-edge flop of CLKD, as the sequencer makes it
VARM armsrc 0 pwl(0 0 5n 0 5.03n {vdd})
XCKN CLKDN CLKD VDDB 0 sg13g2_inv_1
XARM ARM ARMN CLKDN armsrc VDDB VDDB 0 sg13g2_dfrbp_1

* four clearing windows with RUN low, then RUN high
VRUN runsrc 0 pwl(0 0 48n 0 48.03n {vdd})
XRQ RUNQ runsrc VDDB 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDB 0 sg13g2_inv_1

XCH CLK CKE POL D4 D3 D2 D1 D0 ARM TRIM1 TRIM0 RUNQ RUNQB S SB P PB S SB P PB
+ CLKD CNT3 CNT2 CNT1 CNT0 VDDQ VRAIL 0 channel

* Schmitt outputs drive the sequencer's inputs
XL3 L3 CNT3 VDDB 0 sg13g2_buf_1
XL2 L2 CNT2 VDDB 0 sg13g2_buf_1
XL1 L1 CNT1 VDDB 0 sg13g2_buf_1
XL0 L0 CNT0 VDDB 0 sg13g2_buf_1

.tran 10p 161n
.meas tran quiet_current avg i(VQ) from=60n to=160n
.meas tran rail_current avg i(VR) from=60n to=160n
.meas tran vddq_uw param='-quiet_current*vdd*1e6'
.meas tran vrail_uw param='-rail_current*vrail*1e6'
.meas tran total_uw param='vddq_uw+vrail_uw'
