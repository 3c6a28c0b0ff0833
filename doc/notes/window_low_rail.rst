Window lost at VRAIL 0.90 V
===========================

The window leaves the one-shot as one pulse of about 200 ps and crosses the
shifter and six driver stages on the sensed rail. At VRAIL 0.90 V each of those
stages has edges of 60 to 100 ps, so the pulse is only two or three edge times
wide. In the window bench at tt, 0.90 V, the trim code chosen at 1.11 V (code 0)
gave widths of 186, 206, 220, 180, 150 and 110 ps at successive nodes and 30 ps
at EN, where the ring no longer opens. Code 3 (267 ps at the shifter) grew to
319 ps at EN instead. Below about 200 ps the chain shrinks the pulse and above
it stretches it, so the width at 0.90 V depends steeply on the one-shot. In the
match bench two kit gates between the one-shot and the shifter widen the pulse
just enough, and the window reaches the ring at 261 ps.

Two changes helped but did not close it. The shifter's output now rises and
falls one stage after INB (see the shifter note), and the driver's two input
stages were made stronger. The remaining fix is to send the start and stop
edges of the window through two matched paths and form the pulse in the last
driver stage, so that no narrow pulse crosses the slow stages. That changes the
ports of the one-shot and the driver and needs a review of the plan, so it is
listed as open. Until then window_width and window_edges at 0.90 V are unmet,
and the chain bench uses trim code 3, with which windows reach the ring at
0.90 V.
