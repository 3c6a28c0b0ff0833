Window lost at VRAIL 0.90 V
===========================

The first cut sent the window from the one-shot as one pulse of about 200 ps
through a shifter and six driver stages on the sensed rail. At VRAIL 0.90 V
each of those stages had edges of 60 to 100 ps, so the pulse was only two or
three edge times wide. In the window bench at tt, 0.90 V, the trim code chosen
at 1.11 V gave 30 ps at EN, and at ss_cold, 0.90 V, no window reached the
ring.

The window now crosses the shifters as two edges. The one-shot makes a start
level S and a stop level P, which is S through the trimmed RC delay. Two
identical shifters with identical loads carry both as rising edges, and the
gate driver forms the window from SR and the inverse of PR. The shifters'
slow and unequal edges at 0.90 V no longer touch the window. Their rising
delays differ by 1 to 2 ps, the same at every rail. The table gives the window
at the shifter outputs and at EN with each corner's trim code (scratch runs of
the window path, schematic).

.. list-table::
   :header-rows: 1

   * - Corner, trim code
     - At SR and PR (ps)
     - At EN, 0.90 V (ps)
     - At EN, 1.11 V (ps)
     - At EN, 1.32 V (ps)
   * - tt, 1
     - 194
     - 205
     - 208
     - 206
   * - ss_cold, 0
     - 199
     - none
     - 213
     - 212
   * - ff_hot, 2
     - 182
     - 199
     - 196
     - 194

At tt and ff_hot the window moves by 5 ps or less from 0.90 to 1.32 V, against
the 40 ps that the plan allows. At ss_cold, 0.90 V, the window still does not
reach the ring. The shifters now pass it intact, but the gate driver carries
it as a pulse through stages that are too slow at that corner. "Window lost
in the driver taper" describes that failure, which is still open.
