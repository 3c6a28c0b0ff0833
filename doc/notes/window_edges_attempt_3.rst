Window edges at ss_cold, attempt 3: window gates twice as wide
==============================================================

After the second attempt ("Window edges at ss_cold, attempt 2: wider
tapers") a taper that meets 30 ps at ss_cold, VRAIL 0.90 V, was known to cost
about 250 uW, which the power row cannot carry. The remaining lever was the
edge that enters the taper.

Change
------

The gate driver's level chains, its window NAND and NOR, and the pair between
w and wb were made twice as wide, with the NOR's closing NMOS at 8 um. The
same change served matching at ss_cold (design note "Window spread under
mismatch at ss_cold").

Result
------

The slowest edge at ss_cold, 0.90 V, moved by 0.8 ps, to 33.8 ps on the window
bench in the clean-clone sign-off run on commit 78f84fc (schematic blocks, the
extracted ring, trim code 0). The other corners and rail ends stayed within
30 ps: 26.8 and 13.3 ps at tt, 14.1 ps at ss_cold, 1.32 V, and 22.0 and 12.6 ps
at ff_hot. The wider gates cost about 42 uW, and the channel took 295.4 uW at
tt, 1.2 V and 100 MHz.

Why it stopped
--------------

A wider gate sharpens the taper's first input edge, but the taper's own
stages set the last stage's input edge at 0.90 V, so the gain is under 1 ps.
With 4.6 uW left under the power limit, no further growth of the driver fits.
The row stays unmet at ss_cold, 0.90 V, with 33.8 ps as its best figure. A
change of the driver's topology, not of its sizes, is the next step.
