core: gated ring alone, 64 gated windows against one continuous window

* run modes: 0 gated, 1 continuous reference
.param mode=0 tlong=12.8e-9
.param gatedlevel={mode == 0 ? vrail : 0}
.param longlevel={mode == 1 ? vrail : 0}

* supplies
VQ VDDQ 0 {vdd}
VR VRAIL 0 {vrail}

* window sources
* Four clearing windows, then either 64 gated windows or one long window.
* The two sources are complementary, each with 30 ps edges, so EN and ENB
* come through equal cell paths and stay aligned.
VCLR win1 0 pulse(0 {vrail} 1n 30p 30p 170p 2n 4)
VGATE win2 win1 pulse(0 {gatedlevel} 9n 30p 30p 170p 2n 64)
VLONG win win2 pwl(0 0 9n 0 9.03n {longlevel} {9.03n + tlong} {longlevel} {9.06n + tlong} 0)
VCLRB winb1 VRAIL pulse(0 {-vrail} 1n 30p 30p 170p 2n 4)
VGATEB winb2 winb1 pulse(0 {-gatedlevel} 9n 30p 30p 170p 2n 64)
VLONGB winb winb2 pwl(0 0 9n 0 9.03n {-longlevel} {9.03n + tlong} {-longlevel} {9.06n + tlong} 0)

* gate drive from kit inverters on the rail
* An inv_16 at the end has about the output impedance of the driver's last
* stage. Its edges are near 20 ps at 1.32 V; at 0.90 V they are slower than
* the driver's budget (34 to 59 ps), which makes this bench the harder case.
XEN1 enp win VRAIL 0 sg13g2_inv_8
XEN2 EN enp VRAIL 0 sg13g2_inv_16
XENB1 enbp winb VRAIL 0 sg13g2_inv_8
XENB2 ENB enbp VRAIL 0 sg13g2_inv_16

* RUN rises between the fourth and fifth windows
* In the channel RUN leaves the quiet domain through a shifter; a VDDQ buffer
* stands in here. It is static through the counted windows, and where VRAIL
* is above VDDQ it leaves the NAND's RUN PMOS just under threshold, which
* only leaks.
VRUN runsrc 0 pwl(0 0 8n 0 8.03n {vdd})
XRUN RUN runsrc VDDQ 0 sg13g2_buf_2

XRING EN ENB RUN TAP VRAIL 0 gated_ring
XTAP TAPB TAP VRAIL 0 sg13g2_inv_1

.save v(VRAIL) v(win) v(winb) v(EN) v(ENB) v(TAP)
.save v(xring.x0) v(xring.x1) v(xring.x2) v(xring.h0) v(xring.h1) v(xring.h2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run 64 gated windows from the cleared ring
tran 5p 137n
wrdata match_gated v(EN) v(TAP)
let rail = v(VRAIL)[0]
let half = rail / 2
let low = 0.1 * rail
let high = 0.9 * rail

* measure the windows and the cell delays at the gates
let widthsum = 0
let risedelay = 0
let falldelay = 0
let edgemax = 0
let skewmax = 0
let index = 5
while index < 69
  meas tran onewidth trig v(EN) val=$&half rise=$&index targ v(EN) val=$&half fall=$&index
  meas tran onerise trig v(win) val=$&half rise=$&index targ v(EN) val=$&half rise=$&index
  meas tran onefall trig v(win) val=$&half fall=$&index targ v(EN) val=$&half fall=$&index
  meas tran enrise trig v(EN) val=$&low rise=$&index targ v(EN) val=$&high rise=$&index
  meas tran enfall trig v(EN) val=$&high fall=$&index targ v(EN) val=$&low fall=$&index
  meas tran enbrise trig v(ENB) val=$&low rise=$&index targ v(ENB) val=$&high rise=$&index
  meas tran enbfall trig v(ENB) val=$&high fall=$&index targ v(ENB) val=$&low fall=$&index
  meas tran openskew trig v(EN) val=$&half rise=$&index targ v(ENB) val=$&half fall=$&index
  meas tran closeskew trig v(EN) val=$&half fall=$&index targ v(ENB) val=$&half rise=$&index
  let widthsum = widthsum + onewidth
  let risedelay = risedelay + onerise
  let falldelay = falldelay + onefall
  let edgemax = max(edgemax, max(max(enrise, enfall), max(enbrise, enbfall)))
  let skewmax = max(skewmax, max(abs(openskew), abs(closeskew)))
  let index = index + 1
end
let window_ps = widthsum / 64 * 1e12
let edge_ps = edgemax * 1e12
let skew_ps = skewmax * 1e12
print window_ps edge_ps skew_ps

* find the largest step of a held node at a window edge
* A node is taken as held through a window when it stays beyond 85% of the
* way to one rail from 40 ps before EN opens to 40 ps after it closes, and
* sits within 3% of that rail 40 ps before the close, so a node that starts
* to switch late in the window is left out. Its step at an edge is the
* change from 40 ps before to 40 ps after the 50% crossing of EN, which spans
* the whole edge at every corner.
let band = 0.15 * rail
let settled = 0.03 * rail
let stepmax = 0
let held = 0
let index = 5
while index < 69
  meas tran topen when v(EN)=$&half rise=$&index
  meas tran tclose when v(EN)=$&half fall=$&index
  let from = topen - 40e-12
  let to = tclose + 40e-12
  let openafter = topen + 40e-12
  let closebefore = tclose - 40e-12
  foreach node xring.x0 xring.x1 xring.x2 xring.h0 xring.h1 xring.h2
    meas tran top max v($node) from=$&from to=$&to
    meas tran bottom min v($node) from=$&from to=$&to
    meas tran driven find v($node) at=$&closebefore
    let held_now = 0
    if top lt band
      if abs(driven) lt settled
        let held_now = 1
      end
    end
    if bottom gt rail - band
      if abs(driven - rail) lt settled
        let held_now = 1
      end
    end
    if held_now
      meas tran v1 find v($node) at=$&from
      meas tran v2 find v($node) at=$&openafter
      meas tran v3 find v($node) at=$&closebefore
      meas tran v4 find v($node) at=$&to
      let stepmax = max(stepmax, max(abs(v2 - v1), abs(v4 - v3)))
      let held = held + 1
    end
  end
  let index = index + 1
end
let held_nodes = held
print held_nodes
if held gt 0
  let held_step_mv = stepmax * 1e3
  print held_step_mv
else
  echo "no node was held through a whole window, so held_step_mv has no value"
end

* correct the long window for the cells' rise and fall delays
* It runs 10 ps past 64 windows, since the count stops at 64 windows and
* must never reach the closing edge.
let longwidth = widthsum - (falldelay - risedelay) / 64 + 10e-12
let intended = widthsum + 10e-12
let pulse_top = longwidth - 30e-12
set longtop = "$&pulse_top"
set intendedwidth = "$&intended"
set halfrail = "$&half"
let stoptime = 9e-9 + longwidth + 1e-9

* run the continuous reference from the same cleared state
alterparam tlong = $longtop
alterparam mode = 1
reset
tran 5p $&stoptime
wrdata match_reference v(EN) v(TAP)
meas tran longmeasured trig v(EN) val=$halfrail rise=5 targ v(EN) val=$halfrail fall=5
let reference_error_ps = (longmeasured - $intendedwidth) * 1e12
print reference_error_ps
.endc

.end
