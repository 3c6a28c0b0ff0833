TAP latch lost its flips at 0.90 V
==================================

With the ring drawn, core_count_match failed at 0.90 V: the gated run
counted 29 and 30 toggles at tt and ss_cold against 7 and 5 in the continuous
run. TAP never moved in the gated run, and the count came from noise on a flat
TAP. The ring and tx advanced normally. The latch's input stage could not
bring ty across tz's threshold inside one window, so its keeper restored ty
when the window closed. The drawn wiring put 7.6 fF on ty and 7.5 fF on tz,
2.5 fF of it between the two, where the schematic had none.

The reader's input inverter was doubled to 0.6/0.4 um (with the dummies on
h0 and h1), the latch's input stage went to 3.0/2.0 um and tz's inverter to
1.8/1.2 um. The count error is now 1 toggle at both corners at 0.90 V, and EN
and ENB stay within 25 fF.
