Window edges at ss_cold, attempt 2: wider tapers
================================================

After the first attempt ("Window edges at ss_cold, attempt 1: larger last
stages") the slowest edge at ss_cold, VRAIL 0.90 V, was still 32 to 35 ps,
because the input edge of the last stage sets it.

Change
------

Tapers of five and six stages, up to 430 um of PMOS and NMOS a taper, were
driven from an ideal edge into the extracted ring at ss_cold, 0.90 V, in
scratch runs of the taper alone.

.. list-table::
   :header-rows: 1

   * - Taper, PMOS widths in um (NMOS half)
     - PMOS and NMOS width of one taper (um)
     - Rise and fall at EN (ps)
   * - 2.8, 7.1, 18, 27, 40 (fan-out 2.5, 2.5, 1.5, 1.5)
     - 142
     - 37.4, 38.2
   * - 3.4, 8.5, 21, 53, 80, 120
     - 430
     - 32.3, 31.6
   * - 4, 8, 16, 32, 64, 40
     - 246
     - 30.8, 28.5
   * - 5, 10, 20, 40, 80, 40
     - 292
     - 28.8, 27.2

Result
------

Only the 292 um taper met 30 ps, at 28.8 ps, and that was from an ideal input
edge, not behind the driver's window gates. The product keeps the 174 um
taper (12, 24, 48 and 32 um of PMOS).

Why it stopped
--------------

Two tapers of about 290 um take about 250 uW at tt, 1.2 V and 100 MHz, and
the channel with the 174 um tapers already took about 250 uW before the
matching resize and 295.4 uW after it, against the power limit of 300 uW. A
taper that meets the edge does not fit under the power row. The last attempt
therefore left the taper as it was and widened what drives it ("Window edges
at ss_cold, attempt 3: window gates twice as wide").
