model noise: one ring stage held at its switching point

* supply and enables
VR VRAIL 0 {rail}
VEN EN 0 {rail}
VENB ENB 0 0
VRUN RUN 0 {rail}
XRING EN ENB RUN TAP VRAIL 0 gated_ring
XTAP TAPB TAP VRAIL 0 sg13g2_inv_2

* break the loop at h0
* The source holds stage 1's input, so h1 sits at the switching point that
* the search below finds and the loop cannot latch.
VF xring.h0 0 dc {rail/2} ac 1
