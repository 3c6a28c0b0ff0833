match, gated run: 64 windows through the product's window path

.param trim=0 vsearch=1.11 mode=2
.param tarmoff={mode == 2 ? 10.5e-9 : 10.5e-9 + 64*2e-9}

* supplies, ramped from 0 V
* The operating point failed in some mismatch samples at ss_cold, so both
* decks start from 0 V with uic.
VQ VDDQ 0 pwl(0 0 1n {vdd})
VR VRAIL 0 pwl(0 0 1n {vsearch > 0 ? vsearch : vrail})

* shared part, in the reference deck's order
* Mismatch is drawn instance by instance in netlist order, so the shifters,
* driver, ring and counter draw alike in both decks only while they come first.
VRUN runsrc 0 pwl(0 0 10n 0 10.03n {vdd})
XRQ RUNQ runsrc VDDQ 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDQ 0 sg13g2_inv_1
XLSS S SB SR VRAIL 0 level_shifter
XLSP P PB PR VRAIL 0 level_shifter
XLSR RUNQ RUNQB RUNR VRAIL 0 level_shifter
XDRV SR PR EN ENB VRAIL 0 gate_driver
XRING EN ENB RUNR TAP VRAIL 0 gated_ring
XCNT TAP Q3 Q2 Q1 Q0 VRAIL 0 tspc_counter
XSB3 Q3 CNT3 VRAIL VDDQ 0 schmitt_buf
XSB2 Q2 CNT2 VRAIL VDDQ 0 schmitt_buf
XSB1 Q1 CNT1 VRAIL VDDQ 0 schmitt_buf
XSB0 Q0 CNT0 VRAIL VDDQ 0 schmitt_buf
XL3 L3 CNT3 VDDQ 0 sg13g2_buf_1
XL2 L2 CNT2 VDDQ 0 sg13g2_buf_1
XL1 L1 CNT1 VDDQ 0 sg13g2_buf_1
XL0 L0 CNT0 VDDQ 0 sg13g2_buf_1

* 500 MHz window clock
VCK ck 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
XCK CLKD ck VDDQ 0 sg13g2_buf_4

* arm and trim
* ARM rises and falls while CLKD is low; four clearing windows come first.
VARM armsrc 0 pwl(0 0 2.5n 0 2.53n {vdd} {tarmoff} {vdd} {tarmoff+30p} 0)
XARM ARM armsrc VDDQ 0 sg13g2_buf_1
VT1 t1src 0 {vdd*floor(trim/2)}
VT0 t0src 0 {vdd*(trim-2*floor(trim/2))}
XT1 TRIM1 t1src VDDQ 0 sg13g2_buf_1
XT0 TRIM0 t0src VDDQ 0 sg13g2_buf_1

* one-shot straight into the window shifters
XOS CLKD ARM TRIM1 TRIM0 S SB P PB VDDQ 0 one_shot

.save v(EN) v(TAP) v(S) v(SR) v(VDDQ) v(VRAIL)

.control
set wr_singlescale
set wr_vecnames

* pick the trim code nearest 200 ps at 1.11 V
set startmode = uic
.include $ROOT/benches/trim_search.inc

* run 64 gated windows from the cleared ring
alterparam mode = 0
reset
tran 10p 140n uic
wrdata match_gated v(EN) v(TAP)

* measure the start shifter's delays on the tenth window
let last = length(time) - 1
let quiet_half = v(VDDQ)[last] / 2
let rail_half = v(VRAIL)[last] / 2
* SR can flip once during the supply ramp, so each edge of SR is taken as the
* first one after the matching edge of S rather than by count.
meas tran start_rise when v(S)=$&quiet_half rise=10
meas tran start_fall when v(S)=$&quiet_half fall=10
meas tran shifted_rise when v(SR)=$&rail_half rise=1 td=$&start_rise
meas tran shifted_fall when v(SR)=$&rail_half fall=1 td=$&start_fall
let shifter_rise_ps = (shifted_rise - start_rise) * 1e12
let shifter_fall_ps = (shifted_fall - start_fall) * 1e12
print shifter_rise_ps shifter_fall_ps
.endc
