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

* delay code, set by the loop below, and trim code 0
.param pol=0 d4=1 d3=0 d2=0 d1=0 d0=0
VPOL polsrc 0 {vdd*pol}
VD4 d4src 0 {vdd*d4}
VD3 d3src 0 {vdd*d3}
VD2 d2src 0 {vdd*d2}
VD1 d1src 0 {vdd*d1}
VD0 d0src 0 {vdd*d0}
XPOL POL polsrc VDDB 0 sg13g2_buf_1
XD4 D4 d4src VDDB 0 sg13g2_buf_1
XD3 D3 d3src VDDB 0 sg13g2_buf_1
XD2 D2 d2src VDDB 0 sg13g2_buf_1
XD1 D1 d1src VDDB 0 sg13g2_buf_1
XD0 D0 d0src VDDB 0 sg13g2_buf_1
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

.save v(VDDQ) v(VRAIL) i(VQ) i(VR)
.tran 10p 161n

.control
* The line's own power grows with the code, so the bench runs the code that
* sits at its middle, the longest with POL low and the longest with POL high,
* and reports the largest total.
let failures = 0
let total_uw = 0
let vddq_uw = 0
let vrail_uw = 0
let worst_code = -1
foreach code 16 31 63
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit4 = floor($code / 16) - 2 * floor($code / 32)
  let bit5 = floor($code / 32)
  alterparam d0 = $&bit0
  alterparam d1 = $&bit1
  alterparam d2 = $&bit2
  alterparam d3 = $&bit3
  alterparam d4 = $&bit4
  alterparam pol = $&bit5
  reset
  run

  * supply currents after the first burst, which the channel draws, so negative
  let quiet_current = 1
  let rail_current = 1
  let quiet_supply = -1
  let rail_supply = -1
  meas tran quiet_current avg i(VQ) from=60n to=160n
  meas tran rail_current avg i(VR) from=60n to=160n
  meas tran quiet_supply avg v(VDDQ) from=60n to=160n
  meas tran rail_supply avg v(VRAIL) from=60n to=160n
  if quiet_current >= 0 or rail_current >= 0 or quiet_supply <= 0 or rail_supply <= 0
    let failures = failures + 1
    echo "code $code: a supply measure failed"
  else
    let code_vddq_uw = -quiet_current * quiet_supply * 1e6
    let code_vrail_uw = -rail_current * rail_supply * 1e6
    let code_total_uw = code_vddq_uw + code_vrail_uw
    echo "code $code: VDDQ $&code_vddq_uw uW, VRAIL $&code_vrail_uw uW, total $&code_total_uw uW"
    echo "total_uw_code$code = $&code_total_uw"
    if code_total_uw > total_uw
      let total_uw = code_total_uw
      let vddq_uw = code_vddq_uw
      let vrail_uw = code_vrail_uw
      let worst_code = $code
    end
  end
  destroy all
end

* figures, at the code with the largest total
echo "meas_failures = $&failures"
if failures = 0
  echo "worst_code = $&worst_code"
  echo "vddq_uw = $&vddq_uw"
  echo "vrail_uw = $&vrail_uw"
  echo "total_uw = $&total_uw"
end
.endc

.end
