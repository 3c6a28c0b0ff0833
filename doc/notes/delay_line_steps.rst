Delay steps too long
====================

The first delay step was two inverters loaded by a 1.14 um MIM capacitor, which
gave 127 to 218 ps a step, and the 1 fF wire load alone kept a pair slow. Each
step is now one inverter loaded by a MOS capacitor. A MIM capacitor on the
smallest section tracked the corners badly (21.7 ps at tt, 13.5 ps at ff_hot),
so that section uses a long MOS capacitor as well. At ff_hot the range was
then 1024 ps, just over the 1.0 ns needed. "Power over the limit at long delay
codes" gives the smaller steps that replaced these.
