match, reference run: one long window from the cleared ring

.param tlong=12.8n

* supplies, ramped from 0 V as in the gated deck
VQ VDDQ 0 pwl(0 0 1n {vdd})
VR VRAIL 0 pwl(0 0 1n {vrail})

* shared part, in the gated deck's order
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

* start level into the start shifter, stop shifter held low
* Four 500 ps clearing windows with RUN low, then the long window.
VS ssrc 0 pwl(0 0 3n 0 3.03n {vdd} 3.53n {vdd} 3.56n 0 5n 0 5.03n {vdd} 5.53n {vdd} 5.56n 0
+ 7n 0 7.03n {vdd} 7.53n {vdd} 7.56n 0 9n 0 9.03n {vdd} 9.53n {vdd} 9.56n 0
+ 11n 0 11.03n {vdd} {11.03n+tlong} {vdd} {11.06n+tlong} 0)
XS S ssrc VDDQ 0 sg13g2_buf_1
XSB SB ssrc VDDQ 0 sg13g2_inv_1
XP P 0 VDDQ 0 sg13g2_buf_1
XPB PB 0 VDDQ 0 sg13g2_inv_1

.save v(EN) v(TAP)
.tran 10p {13.5n + tlong} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata match_reference v(EN) v(TAP)
.endc
