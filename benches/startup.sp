startup: first 16-window burst after both supplies ramp from 0 V, in either order

.include $ROOT/cells/channel.spice

* run modes: 0 VDDQ first, 1 VRAIL first
.param mode=0 trim=0
.param quietstart={mode == 1 ? 20n : 0}
.param railstart={mode == 1 ? 0 : 20n}

* supplies from 0 V, 20 ns ramps, one after the other
VQ VDDQ 0 pwl(0 0 {quietstart} 0 {quietstart+20n} {vdd})
VR VRAIL 0 pwl(0 0 {railstart} 0 {railstart+20n} {vrail})
VB VDDB 0 {vdd}

* 500 MHz clock, enabled while CLK is low
VCLK clksrc 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
XCLK CLK clksrc VDDB 0 sg13g2_buf_4
VCKE ckesrc 0 pwl(0 0 42.5n 0 42.53n {vdd})
XCKE CKE ckesrc VDDB 0 sg13g2_buf_1

* delay code 0 and the corner's trim code
XPOL POL 0 VDDB 0 sg13g2_buf_1
XD4 D4 0 VDDB 0 sg13g2_buf_1
XD3 D3 0 VDDB 0 sg13g2_buf_1
XD2 D2 0 VDDB 0 sg13g2_buf_1
XD1 D1 0 VDDB 0 sg13g2_buf_1
XD0 D0 0 VDDB 0 sg13g2_buf_1
VT1 t1src 0 {vdd*floor(trim/2)}
VT0 t0src 0 {vdd*(trim-2*floor(trim/2))}
XT1 TRIM1 t1src VDDB 0 sg13g2_buf_1
XT0 TRIM0 t0src VDDB 0 sg13g2_buf_1

* ARM from a falling-edge flop of CLKD, as the sequencer makes it
* Four clearing windows with RUN low, then 16 counted windows.
VARM armsrc 0 pwl(0 0 48n 0 48.03n {vdd} 88n {vdd} 88.03n 0)
XCKN CLKDN CLKD VDDB 0 sg13g2_inv_1
XARM ARM ARMN CLKDN armsrc VDDB VDDB 0 sg13g2_dfrbp_1
VRUN runsrc 0 pwl(0 0 57.5n 0 57.53n {vdd})
XRQ RUNQ runsrc VDDB 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDB 0 sg13g2_inv_1

XCH CLK CKE POL D4 D3 D2 D1 D0 ARM TRIM1 TRIM0 RUNQ RUNQB S SB P PB S SB P PB
+ CLKD CNT3 CNT2 CNT1 CNT0 VDDQ VRAIL 0 channel

.save v(xch.en) v(xch.tap)

.control
set wr_singlescale
set wr_vecnames

* ramp VDDQ first, then VRAIL first
tran 10p 92n uic
wrdata startup_quiet_first v(xch.en) v(xch.tap)
alterparam mode = 1
reset
tran 10p 92n uic
wrdata startup_rail_first v(xch.en) v(xch.tap)
.endc
