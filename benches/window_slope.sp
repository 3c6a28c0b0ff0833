window slope: the window at the ring's gates on a ramped rail

* The 10-90% edges near 13 ps need a tighter tolerance than the count benches.
.option reltol=1e-4

.param trim=0 vstart=1.11 vend=1.11 tstart=9n tend=9.5n

* supplies
* The rail is ideal, flat to tstart, linear to tend and flat after it.
VQ vddq 0 {vdd}
VR vrail 0 pwl(0 {vstart} {tstart} {vstart} {tend} {vend})

* half the local rail, the crossing level on a moving rail
Bhalf half 0 V=v(vrail)/2

* clock, ARM and trim pins through kit cells
VCK ckin 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
XBck CLKD ckin vddq 0 sg13g2_buf_4
VARM armin 0 {vdd}
XBarm ARM armin vddq 0 sg13g2_buf_1
VT1 trim1in 0 {vdd*floor(trim/2)}
VT0 trim0in 0 {vdd*(trim-2*floor(trim/2))}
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

.save v(en) v(enb) v(s) v(half)

.control
set num_threads=1

* state kept across runs
* Vectors made after a tran belong to that run's plot and are gone after
* the next tran, so everything that outlives a run is made here first.
let code = 0
let best_code = 0
let best_error = 1
let run = 0
let still_width = 0
let centre = 0
let latency = 0
let still_open = 0
let still_close = 0
let fall_change = 0
let rise_change = 0
let all_found = 1
let sign = 0
let slope = 0
let ramp_start = 0
let ramp_end = 0
let swing = 0
let rail_start = 1.11
let rail_end = 1.11
let stop_time = 8e-9
let quiet_half = @vq[dc] / 2

* search the trim code at 1.11 V
* The third window is measured; a code whose window never reaches the ring
* keeps a trial error of 200 ps. The edges are counted first, so that no
* measure fails and voids the run.
while code < 4
  alterparam trim = $&code
  reset
  tran 5p 8n
  let last = length(time) - 1
  let before_last = last - 1
  let en_high = v(en) gt v(half)
  let en_rises = mean(en_high[1,$&last] gt en_high[0,$&before_last]) * last
  let en_falls = mean(en_high[0,$&before_last] gt en_high[1,$&last]) * last
  let trial_rise = -1
  let trial_fall = -1
  if en_rises > 2.5 and en_falls > 2.5
    meas tran trial_rise when v(en)=0.555 rise=3
    meas tran trial_fall when v(en)=0.555 fall=3
  end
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
let trim_code = best_code
print trim_code
alterparam trim = $&best_code

* run the still rail, then four ramps
* Run 0 holds 1.11 V. Runs 1 to 4 fall and rise at 0.25 mV/ps, then at
* 0.5 mV/ps, each centred on 1.11 V and ending one still window after the
* still centre.
while run < 5
  if run > 0
    let sign = 2 * (run - 1 - 2 * floor((run - 1) / 2)) - 1
    let slope = 0.25 * (1 + floor((run - 1) / 2))
    if sign < 0
      set direction = fall
    else
      set direction = rise
    end
    let label = 100 * slope
    set tag = "{$direction}_$&label"

    * span the ramp over both edges' transits on the rail
    * The ramp starts one still window plus the latency from S to EN, the
    * rail-powered path with its shifter, before the still centre. A span
    * that would leave 0.90 to 1.32 V (over 840 ps at 0.5 mV/ps) is shortened
    * at its start, and the share of the opening transit it still covers is
    * echoed. With each corner's code the span is 645 to 851 ps; at ss_cold
    * the 0.5 mV/ps ramp loses 11 ps and still covers both transits.
    let ramp_end = centre + still_width
    let ramp_start = centre - still_width - latency
    let swing = slope * 1e9 * (ramp_end - ramp_start)
    if swing > 0.42
      let swing = 0.42
      let ramp_start = ramp_end - swing / (slope * 1e9)
    end
    let rail_start = 1.11 - sign * swing / 2
    let rail_end = 1.11 + sign * swing / 2
    let stop_time = ramp_end + 300e-12
    alterparam vstart = $&rail_start
    alterparam vend = $&rail_end
    alterparam tstart = $&ramp_start
    alterparam tend = $&ramp_end
    let start_offset = (ramp_start - centre) * 1e12
    let end_offset = (ramp_end - centre) * 1e12
    let coverage = 100 * min(1, max(0, (still_open - max(ramp_start, still_open - latency)) / latency))
    echo "ramp $tag: $&rail_start V at tc $&start_offset ps to $&rail_end V at tc + $&end_offset ps, $&coverage % of the opening transit"
  end
  reset
  tran 5p $&stop_time

  * clear every result, since a failed meas keeps an old value
  let start_open = -1
  let en_open = -1
  let en_close = -1
  let en_open_before = -1
  let en_close_before = -1
  let enb_open = -1
  let enb_close = -1
  let enb_open_before = -1
  let enb_close_before = -1
  let en_top = -1
  let enb_bottom = -1
  let half_top = -1
  let half_bottom = -1

  * count the edges at half the local rail
  let last = length(time) - 1
  let before_last = last - 1
  let start_high = v(s) gt quiet_half
  let en_high = v(en) gt v(half)
  let enb_high = v(enb) gt v(half)
  let start_rising = start_high[1,$&last] gt start_high[0,$&before_last]
  let en_rising = en_high[1,$&last] gt en_high[0,$&before_last]
  let en_falling = en_high[0,$&before_last] gt en_high[1,$&last]
  let enb_rising = enb_high[1,$&last] gt enb_high[0,$&before_last]
  let enb_falling = enb_high[0,$&before_last] gt enb_high[1,$&last]
  let found = 1
  if mean(start_rising) * last < 2.5
    let found = 0
  end
  if mean(en_rising) * last < 2.5 or mean(en_falling) * last < 2.5
    let found = 0
  end
  if mean(enb_rising) * last < 2.5 or mean(enb_falling) * last < 2.5
    let found = 0
  end

  * measure the second and third windows
  if found > 0
    meas tran start_open when v(s)=$&quiet_half rise=3
    meas tran en_open when v(en)=v(half) rise=3
    meas tran en_close when v(en)=v(half) fall=3
    meas tran en_open_before when v(en)=v(half) rise=2
    meas tran en_close_before when v(en)=v(half) fall=2
    meas tran enb_open when v(enb)=v(half) fall=3
    meas tran enb_close when v(enb)=v(half) rise=3
    meas tran enb_open_before when v(enb)=v(half) fall=2
    meas tran enb_close_before when v(enb)=v(half) rise=2
  end

  * check for one whole window a clock period
  * The third window must open in the third clock period (5 to 7 ns). The
  * window before sits at the ramp's start rail. At ss_cold, from 0.92 V, it
  * closed only 1.69 ns before the ramped window, so the period band is 1.5
  * to 2.5 ns rather than the window bench's 1.9 to 2.1 ns.
  if found > 0
    if en_open < 5e-9 or en_open > 7e-9
      let found = 0
    end
    if en_close < en_open or en_close - en_open > 1e-9 or start_open > en_open or en_open - start_open > 1e-9
      let found = 0
    end
    if en_open - en_open_before < 1.5e-9 or en_open - en_open_before > 2.5e-9
      let found = 0
    end
    if en_close - en_close_before < 1.5e-9 or en_close - en_close_before > 2.5e-9
      let found = 0
    end
    if enb_close < enb_open or enb_close - enb_open > 1e-9
      let found = 0
    end
    if enb_open - enb_open_before < 1.5e-9 or enb_open - enb_open_before > 2.5e-9
      let found = 0
    end
    if enb_close - enb_close_before < 1.5e-9 or enb_close - enb_close_before > 2.5e-9
      let found = 0
    end
  end

  * reject a split third window
  * Exactly one rise and one fall of each gate must fall between the
  * second window and 1 ns after the third opens.
  if found > 0
    let period_start = en_open_before + 1e-9
    let period_end = en_open + 1e-9
    let inside = (time gt period_start) * (time lt period_end)
    let inside_last = inside[1,$&last]
    let en_rises = floor(mean(en_rising * inside_last) * last + 0.5)
    let en_falls = floor(mean(en_falling * inside_last) * last + 0.5)
    let enb_rises = floor(mean(enb_rising * inside_last) * last + 0.5)
    let enb_falls = floor(mean(enb_falling * inside_last) * last + 0.5)
    if en_rises ne 1 or en_falls ne 1 or enb_rises ne 1 or enb_falls ne 1
      let found = 0
    end
  end

  * reject a runt against the local rail
  if found > 0
    meas tran en_top max v(en) from=$&en_open to=$&en_close
    meas tran half_top max v(half) from=$&en_open to=$&en_close
    meas tran enb_bottom min v(enb) from=$&enb_open to=$&enb_close
    meas tran half_bottom min v(half) from=$&enb_open to=$&enb_close
    if en_top < 1.8 * half_top or enb_bottom > 0.2 * half_bottom or half_bottom <= 0
      let found = 0
    end
  end

  * report the still window
  if run = 0
    if found > 0
      let still_width = en_close - en_open
      let centre = (en_open + en_close) / 2
      let latency = en_open - start_open
      let still_open = en_open
      let still_close = en_close
      let still_ps = still_width * 1e12
      let latency_ps = latency * 1e12
      print still_ps
      print latency_ps
    else
      echo "no clean still window at EN and ENB: no figure measured"
      let all_found = 0
      let run = 5
    end
  end

  * report the ramp against the still window
  if run > 0 and run < 5
    if found > 0
      let change_{$tag}_ps = (en_close - en_open - still_width) * 1e12
      let open_shift_{$tag}_ps = (en_open - still_open) * 1e12
      let close_shift_{$tag}_ps = (en_close - still_close) * 1e12
      print change_{$tag}_ps
      print open_shift_{$tag}_ps
      print close_shift_{$tag}_ps
      if run = 1
        let fall_change = change_{$tag}_ps
      end
      if run = 2
        let rise_change = change_{$tag}_ps
      end
    else
      echo "ramp $tag lost its window at EN or ENB: its figures and slope_ps_per_mv not measured"
      let all_found = 0
    end
  end
  let run = run + 1
end

* window change per rail change at 0.25 mV/ps
if all_found > 0
  let slope_ps_per_mv = abs(fall_change - rise_change) / (2 * still_width * 1e12 * 0.25)
  print slope_ps_per_mv
end
.endc

.end
