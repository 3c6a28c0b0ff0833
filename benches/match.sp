match: 64 gated windows against a continuous run of 64 windows' length

* run modes: 0 gated, 1 continuous reference, 2 trim trial
.param mode=2 trim=0 nwin=64 tlong=12.8e-9
.param vsearch=1.11
.param tarmoff={mode == 1 ? 10.5e-9 : 10.5e-9 + nwin*2e-9}
.param longlevel={mode == 1 ? vdd : 0}

* supplies
VQ VDDQ 0 {vdd}
VR VRAIL 0 {vsearch > 0 ? vsearch : vrail}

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
XOS CLKD ARM TRIM1 TRIM0 WIN WINB VDDQ 0 one_shot

* reference window
* The continuous run reaches the shifter through the same two cells as the
* gated windows, so both see the same path to the gates.
VLONG longsrc 0 pwl(0 0 11n 0 11.03n {longlevel} {11.03n+tlong} {longlevel} {11.06n+tlong} 0)
XLONG LONG longsrc VDDQ 0 sg13g2_buf_1
XWS WS WIN LONG VDDQ 0 sg13g2_or2_1
XWSB WSB WIN LONG VDDQ 0 sg13g2_nor2_1

XLSW WS WSB WR VRAIL 0 level_shifter
XLSR RUNQ RUNQB RUNR VRAIL 0 level_shifter
XDRV WR EN ENB VRAIL 0 gate_driver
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

* pick the trim code nearest 200 ps at 1.11 V
.include trim_search.inc

* run 64 gated windows from the cleared ring
alterparam mode = 0
reset
tran 10p 140n
wrdata match_gated v(EN) v(TAP)

* measure the mean window at the gates
let half = v(VRAIL)[0]/2
let index = 5
let widthsum = 0
while index < 69
  meas tran onewidth trig v(EN) val=$&half rise=$&index targ v(EN) val=$&half fall=$&index
  let widthsum = widthsum + onewidth
  let index = index + 1
end
let longwidth = widthsum + 50e-12
let stoptime = 12.5e-9 + longwidth

* run the continuous reference from the same cleared state
alterparam tlong = $&longwidth
alterparam mode = 1
reset
tran 10p $&stoptime
wrdata match_reference v(EN) v(TAP)
.endc
