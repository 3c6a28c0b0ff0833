* delay line code sweep

.param d0=0 d1=0 d2=0 d3=0 d4=0 pol=0

* supplies and clock
VQ VDDQ 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
XBCK CLK ck VDDQ 0 sg13g2_buf_4

* static controls through standard cells
VCE ce 0 {vdd}
VPO po 0 {vdd*pol}
VB0 b0 0 {vdd*d0}
VB1 b1 0 {vdd*d1}
VB2 b2 0 {vdd*d2}
VB3 b3 0 {vdd*d3}
VB4 b4 0 {vdd*d4}
XBCE CKE ce VDDQ 0 sg13g2_buf_1
XBPO POL po VDDQ 0 sg13g2_buf_1
XBB0 D0 b0 VDDQ 0 sg13g2_buf_1
XBB1 D1 b1 VDDQ 0 sg13g2_buf_1
XBB2 D2 b2 VDDQ 0 sg13g2_buf_1
XBB3 D3 b3 VDDQ 0 sg13g2_buf_1
XBB4 D4 b4 VDDQ 0 sg13g2_buf_1

* line and its two standard-cell loads
XDL CLK CKE POL D4 D3 D2 D1 D0 CLKD VDDQ 0 delay_line
XL1 l1 CLKD VDDQ 0 sg13g2_buf_1
XL2 l2 CLKD VDDQ 0 sg13g2_buf_1

.save v(CLK) v(CLKD) v(VDDQ)
.tran 10p 8n

.control
let delay = vector(32)
let failures = 0

* sweep every code with POL low
let code = 0
while code < 32
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alterparam d0 = $&bit0
  alterparam d1 = $&bit1
  alterparam d2 = $&bit2
  alterparam d3 = $&bit3
  alterparam d4 = $&bit4
  alterparam pol = 0
  reset
  run
  meas tran supply find v(VDDQ) at=1n
  let half = supply / 2
  let trial = -1
  meas tran trial trig v(CLK) val=$&half rise=2 targ v(CLKD) val=$&half rise=2
  if trial < 0
    let failures = failures + 1
  end
  let delay[code] = trial
  echo "code $&code trial_delay_ps $&trial"
  destroy all
  let code = code + 1
end

* repeat code 0 with POL high
alterparam d0 = 0
alterparam d1 = 0
alterparam d2 = 0
alterparam d3 = 0
alterparam d4 = 0
alterparam pol = 1
reset
run
meas tran supply find v(VDDQ) at=1n
let half = supply / 2
let inverted = -1
meas tran inverted trig v(CLK) val=$&half rise=2 targ v(CLKD) val=$&half rise=2
if inverted < 0
  let failures = failures + 1
end

* figures
let steps = delay[1,31] - delay[0,30]
let step_min_ps = vecmin(steps) * 1e12
let step_max_ps = vecmax(steps) * 1e12
let range_ps = (delay[31] - delay[0]) * 1e12
let pol_shift_ps = (inverted - delay[0]) * 1e12
echo "meas_failures = $&failures"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "range_ps = $&range_ps"
echo "pol_shift_ps = $&pol_shift_ps"
.endc

.end
