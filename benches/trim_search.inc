* trim search at 1.11 V
* Needs the parameters trim and vsearch, and windows that open from 3 ns on;
* the second window of the widest code ends near 6.2 ns at ss_cold, so each
* trial runs to 7 ns. The state lives in shell variables because every tran
* starts a new plot, and a code whose window never reaches the ring keeps a
* trial error of 200 ps. The caller sets startmode to uic or to an empty string.
set best = 0
set besterror = 1
foreach code 0 1 2 3
  alterparam trim = $code
  reset
  tran 10p 7n $startmode
  let trialwidth = 0
  meas tran trialwidth trig v(EN) val=0.555 rise=2 targ v(EN) val=0.555 fall=2
  let trialerror = abs(trialwidth - 200e-12)
  let previous = $besterror
  if trialerror < previous
    set besterror = "$&trialerror"
    set best = $code
  end
end
echo "trim_code = $best"
alterparam trim = $best
alterparam vsearch = 0
