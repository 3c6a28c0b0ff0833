* trim search at 1.11 V
* Needs the parameters trim and vsearch, and windows that open from 3 ns on;
* the widest code ends near 8.1 ns at tt, so each trial runs to 10 ns.
let best = 0
let besterror = 1
let code = 0
while code < 4
  alterparam trim = $&code
  reset
  tran 10p 10n
  meas tran trialwidth trig v(EN) val=0.555 rise=3 targ v(EN) val=0.555 fall=3
  let trialerror = abs(trialwidth - 200e-12)
  if trialerror < besterror
    let besterror = trialerror
    let best = code
  end
  let code = code + 1
end
echo "trim_code = $&best"
alterparam trim = $&best
alterparam vsearch = 0
