window bench, clock to gate driver with the gated ring as load

* The 10-90% edges near 13 ps need a tighter tolerance than the count benches.
.option reltol=1e-4

* supplies
VQ vddq 0 {vdd}
VR vrail 0 {vrail}

* clock, ARM and trim pins through kit cells
VCK ckin 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
XBck CLKD ckin vddq 0 sg13g2_buf_4
VARM armin 0 {vdd}
XBarm ARM armin vddq 0 sg13g2_buf_1
VT1 trim1in 0 0
VT0 trim0in 0 0
XBt1 TRIM1 trim1in vddq 0 sg13g2_buf_1
XBt0 TRIM0 trim0in vddq 0 sg13g2_buf_1

* window path into the ring
Xos CLKD ARM TRIM1 TRIM0 S SB P PB vddq 0 one_shot
Xlss S SB SR vrail 0 level_shifter
Xlsp P PB PR vrail 0 level_shifter
Xgd SR PR EN ENB vrail 0 gate_driver
Xring EN ENB RUN TAP vrail 0 gated_ring
XItap TAPB TAP vrail 0 sg13g2_inv_1

* RUN held high through the third shifter
VRUN runin 0 {vdd}
XBrun RUNQ runin vddq 0 sg13g2_buf_1
XIrun RUNQB RUNQ vddq 0 sg13g2_inv_1
Xlsr RUNQ RUNQB RUN vrail 0 level_shifter

.control
save v(en) v(enb)
let vrail_target = @vr[dc]
let vdd_level = @vq[dc]

* search the trim code at 1.11 V
* The third window is measured; a code whose window never reaches the ring
* keeps a trial error of 200 ps.
alter vr dc = 1.11
let code = 0
let best_code = 0
let best_error = 1
while code < 4
  let bit1 = floor(code / 2)
  let bit0 = code - 2 * bit1
  let level1 = bit1 * vdd_level
  let level0 = bit0 * vdd_level
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  tran 5p 8n
  let trial_rise = -1
  let trial_fall = -1
  meas tran trial_rise when v(en)=0.555 rise=3
  meas tran trial_fall when v(en)=0.555 fall=3
  let trial_width = 0
  if trial_rise > 0 and trial_fall > trial_rise
    let trial_width = (trial_fall - trial_rise) * 1e12
  end
  echo "trial_code = $&code trial_width = $&trial_width"
  let trial_error = abs(trial_width - 200) * 1e-12
  if trial_error < best_error
    let best_error = trial_error
    let best_code = code
  end
  let code = code + 1
end

* measure at the corner rail with the chosen code
let bit1 = floor(best_code / 2)
let bit0 = best_code - 2 * bit1
let level1 = bit1 * vdd_level
let level0 = bit0 * vdd_level
alter vt1 dc = $&level1
alter vt0 dc = $&level0
alter vr dc = $&vrail_target
* The fourth window ends near 8.5 ns at ss_cold, 0.90 V
tran 5p 10n
let half = 0.5 * vrail_target
let low = 0.1 * vrail_target
let high = 0.9 * vrail_target

* clear every result, since a failed meas keeps an old value
let en_rise = -1
let en_fall = -1
let en_next = -1
let enb_fall = -1
let enb_rise = -1
let enb_next = -1
let en_rise_edge = -1
let en_fall_edge = -1
let enb_rise_edge = -1
let enb_fall_edge = -1
meas tran en_rise when v(en)=$&half rise=3
meas tran en_fall when v(en)=$&half fall=3
meas tran en_next when v(en)=$&half rise=4
meas tran enb_fall when v(enb)=$&half fall=3
meas tran enb_rise when v(enb)=$&half rise=3
meas tran enb_next when v(enb)=$&half fall=4
meas tran en_rise_edge trig v(en) val=$&low rise=3 targ v(en) val=$&high rise=3
meas tran en_fall_edge trig v(en) val=$&high fall=3 targ v(en) val=$&low fall=3
meas tran enb_fall_edge trig v(enb) val=$&high fall=3 targ v(enb) val=$&low fall=3
meas tran enb_rise_edge trig v(enb) val=$&low rise=3 targ v(enb) val=$&high rise=3

* check for one full window a clock period
* A missing, split or runt window prints no figure, so its rows fail.
let found = 1
if min(min(en_rise, en_fall), en_next) <= 0 or min(min(enb_fall, enb_rise), enb_next) <= 0
  let found = 0
end
if min(min(en_rise_edge, en_fall_edge), min(enb_rise_edge, enb_fall_edge)) <= 0
  let found = 0
end
if found > 0
  if en_fall < en_rise or en_next - en_rise < 1.9e-9 or en_next - en_rise > 2.1e-9
    let found = 0
  end
  if enb_rise < enb_fall or enb_next - enb_fall < 1.9e-9 or enb_next - enb_fall > 2.1e-9
    let found = 0
  end
end

* report
let trim_code = best_code
print trim_code
if found > 0
  let width_ps = (en_fall - en_rise) * 1e12
  let edge_ps = max(max(en_rise_edge, en_fall_edge), max(enb_rise_edge, enb_fall_edge)) * 1e12
  let skew_ps = max(abs(enb_fall - en_rise), abs(enb_rise - en_fall)) * 1e12
  print width_ps
  print edge_ps
  print skew_ps
else
  echo "no clean window at EN and ENB: width_ps, edge_ps and skew_ps not measured"
end
.endc

.end
