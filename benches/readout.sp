* ring to counter to schmitt readout

* supplies ramped from zero
* The bench starts from 0 V with uic because the held ring and counter
* have no defined operating point.
VR VRAIL 0 pwl(0 0 0.5n {vrail})
VQ VDDQ 0 pwl(0 0 0.5n {vdd})

* window gates on VRAIL
VW w 0 pwl(0 0 4n 0 4.03n {vrail} 34n {vrail} 34.03n 0)
XBEN EN w VRAIL 0 sg13g2_buf_8
XIEN ENB w VRAIL 0 sg13g2_inv_8
VRU RUN 0 pwl(0 0 0.5n {vrail})

* ring, counter and level-up buffers
XR EN ENB RUN TAP VRAIL 0 gated_ring
XC TAP Q3 Q2 Q1 Q0 VRAIL 0 tspc_counter
XS0 Q0 CNT0 VRAIL VDDQ 0 schmitt_buf
XS1 Q1 CNT1 VRAIL VDDQ 0 schmitt_buf
XS2 Q2 CNT2 VRAIL VDDQ 0 schmitt_buf
XS3 Q3 CNT3 VRAIL VDDQ 0 schmitt_buf
XL0 l0 CNT0 VDDQ 0 sg13g2_buf_1
XL1 l1 CNT1 VDDQ 0 sg13g2_buf_1
XL2 l2 CNT2 VDDQ 0 sg13g2_buf_1
XL3 l3 CNT3 VDDQ 0 sg13g2_buf_1

.save v(TAP) v(Q0) v(Q1) v(Q2) v(Q3) v(CNT0) v(CNT1) v(CNT2) v(CNT3) v(VRAIL) v(VDDQ)
.tran 10p 37n uic

.control
run
let rail = -1
let quiet = -1
meas tran rail find v(VRAIL) at=1n
meas tran quiet find v(VDDQ) at=1n
let rhalf = rail / 2
let qhalf = quiet / 2

* read the count before and after the window
let before = 0
let after = 0
let weight = 1
foreach bit 0 1 2 3
  meas tran early find v(CNT$bit) at=3.9n
  meas tran late find v(CNT$bit) at=36.9n
  if early > qhalf
    let before = before + weight
  end
  if late > qhalf
    let after = after + weight
  end
  let weight = weight * 2
end

* count TAP rising edges one by one
let edges = 0
let searching = 1
while searching > 0
  let next = edges + 1
  let crossing = -1
  meas tran crossing when v(TAP)=$&rhalf td=3.9n rise=$&next
  if crossing > 0
    let edges = next
  else
    let searching = 0
  end
end

* counter minus edges, wrapped into -8 to 7
let wrapped = after - before - edges + 8
let wrapped = wrapped - 16 * floor(wrapped / 16) - 8
if edges < 1
  let wrapped = 99
end
echo "read_before $&before read_after $&after tap_edges $&edges"

* first change of each bit, counter output to CNT
let spread = vector(4)
let missing = 0
foreach bit 0 1 2 3
  let lag = -1
  meas tran lag trig v(Q$bit) val=$&rhalf td=3.9n cross=1 targ v(CNT$bit) val=$&qhalf td=3.9n cross=1
  if lag < 0
    let missing = missing + 1
  end
  let spread[$bit] = lag
  echo "bit $bit schmitt_lag $&lag"
end
let skew = (vecmax(spread) - vecmin(spread)) * 1e12
if missing > 0
  let skew = 1e6
end
echo "missing_bits = $&missing"
echo "count_error = $&wrapped"
echo "schmitt_skew_ps = $&skew"
.endc

.end
