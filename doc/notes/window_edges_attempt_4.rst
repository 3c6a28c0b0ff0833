Window edges at ss_cold, attempt 4: a new driver topology
=========================================================

The first three attempts changed sizes. This one changes the driver's
topology, and it starts from a measurement of every stage between the
one-shot and the ring's gates, so that the candidates can be judged by
numbers. The driver is not changed yet: window_edges stays unmet at ss_cold,
VRAIL 0.90 V, with 33.8 ps as its best figure.

Stage measurements
------------------

``make driver-stages`` runs the window bench's path (one-shot, shifters, gate
driver and the extracted ring) with the window bench's trim code, with each
driver stage's PMOS and NMOS sources on a supply tap of their own, at VRAIL
0.90 V and at 0.89 and 0.91 V, and times the third window
(``benches/driver_stages.py``). The figures below come from that target on
the commit that adds ``benches/driver_stages.py``, with schematic blocks and the extracted ring, at ss_cold, 0.90 V
(trim code 0) and at tt, 1.2 V (trim code 0). Each cell gives the stage's
delay from the node before it at half swing, its output's 10-90% edge, both
in ps, and the delay's slope against the rail in ps/mV, from the runs 10 mV
either side. The shifter row starts at the one-shot's S or P. Chain stages
are the level stages between the shifter and the window gates: sb1 on the
way to EN's opening, pa1 and pa2 to its closing, sa1 and sa2 to ENB's
opening and pb1 to pb3 to its closing.

ss_cold, VRAIL 0.90 V:

=============  ==================  ==================  ==================  ==================
Stage          EN opens            EN closes           ENB opens           ENB closes
=============  ==================  ==================  ==================  ==================
shifter        44 / 34 / +0.02     45 / 35 / +0.02     44 / 34 / +0.02     45 / 35 / +0.02
shifter out    66 / 66 / -0.20     64 / 63 / -0.19     66 / 66 / -0.20     64 / 63 / -0.19
chain 1        120 / 145 / -0.49   130 / 176 / -0.53   108 / 142 / -0.44   86 / 86 / -0.35
chain 2                            125 / 121 / -0.55   104 / 92 / -0.47    85 / 81 / -0.37
chain 3                                                                    78 / 66 / -0.30
window gate    186 / 169 / -0.76   123 / 106 / -0.45   101 / 98 / -0.43    126 / 133 / -0.44
taper 1        101 / 76 / -0.44    83 / 86 / -0.23     90 / 81 / -0.32     90 / 81 / -0.27
taper 2        82 / 116 / -0.34    84 / 96 / -0.25     84 / 98 / -0.33     81 / 116 / -0.27
taper 3        70 / 54 / -0.36     66 / 55 / -0.30     67 / 56 / -0.41     70 / 53 / -0.31
last stage     46 / 33 / -0.22     49 / 32 / -0.22     49 / 32 / -0.25     46 / 33 / -0.21
total          716 / - / -2.81     768 / - / -2.70     713 / - / -2.83     772 / - / -2.68
=============  ==================  ==================  ==================  ==================

tt, VRAIL 1.2 V:

=============  ==================  ==================  ==================  ==================
Stage          EN opens            EN closes           ENB opens           ENB closes
=============  ==================  ==================  ==================  ==================
shifter        30 / 30 / +0.01     31 / 31 / +0.01     30 / 30 / +0.01     31 / 31 / +0.01
shifter out    28 / 34 / -0.04     27 / 33 / -0.04     28 / 34 / -0.04     27 / 33 / -0.04
chain 1        46 / 62 / -0.07     48 / 86 / -0.07     41 / 70 / -0.06     32 / 41 / -0.05
chain 2                            44 / 54 / -0.07     34 / 43 / -0.06     30 / 42 / -0.05
chain 3                                                                    28 / 28 / -0.05
window gate    66 / 70 / -0.11     49 / 49 / -0.07     38 / 41 / -0.06     53 / 60 / -0.07
taper 1        34 / 38 / -0.06     33 / 46 / -0.05     32 / 46 / -0.05     34 / 37 / -0.06
taper 2        31 / 53 / -0.05     32 / 46 / -0.05     32 / 46 / -0.05     30 / 53 / -0.05
taper 3        23 / 24 / -0.04     22 / 28 / -0.04     22 / 28 / -0.04     23 / 24 / -0.04
last stage     15 / 15 / -0.03     17 / 14 / -0.03     16 / 14 / -0.03     16 / 15 / -0.03
total          274 / - / -0.38     302 / - / -0.42     272 / - / -0.38     304 / - / -0.41
=============  ==================  ==================  ==================  ==================

At ss_cold, 0.90 V the path from the one-shot's S or P to the gates takes
713 to 772 ps and its slope is -2.7 to -2.8 ps/mV. Nearly half of that slope (-1.25
of -2.81 ps/mV on EN's opening edge) is in the level chains and the window
gates, with the NOR's rise through its two series PMOS the largest single
stage (186 ps, -0.76 ps/mV). The four taper stages carry about the other
half, and the shifter under a tenth. The shifter's first stage is the one
stage whose delay rises with the rail, by 0.02 ps/mV, because the quiet
input's NMOS works against the rail-powered latch.

Much of the edge at the gates comes from the last stage's input. With an
ideal ramp at its input, the present last stage (32 um and 16 um) drives
the ring to a 26.4 ps rise and a 22.4 ps fall at ss_cold, 0.90 V, and twice
its size to 20.6 and 17.5 ps, whether the ramp takes 10, 30 or 54 ps (scratch
decks on the same header, with the last stage alone and the ring as its
load, not kept in the repository). In the driver the same stage gives 33.2 and
31.5 ps, because the third taper stage's output settles slowly near the
bottom of its swing, where the last stage's PMOS has most of its
0.4 V of overdrive to gain.

Load on EN and ENB
------------------

The extracted ring loads EN with 9.0 um of gate and 11.6 fF of wire (1.1 fF
of it to ENB), and ENB with 13.5 um of gate and 11.0 fF of wire; no junction
of the core sits on either net. Driven by ideal opposite ramps, the ring took
23.2 fF on EN and 20.5 fF on ENB at tt, 1.2 V (23.6 and 18.1 fF at ss_cold,
0.90 V). The last stage delivers 71 fC to EN on a rise at tt, 1.2 V, that is
59 fF, so the driver's own drains and overlap add about 36 fF, more than the
ring.

Where the power goes
--------------------

Charge drawn from the rail by each stage over one window period, at tt,
1.2 V, as power at the 100 MHz window rate of the power row:

================================  ==========  =====
Stages                            Power (uW)  Share
================================  ==========  =====
Tapers (e1 to e4 and f1 to f4)    121.0       57%
Level chains (sa, sb, pa and pb)  44.9        21%
Window gates (NAND and NOR)       38.0        18%
Pair between w and wb             7.5         4%
Driver in all                     211.4
Start and stop shifters           19.9
================================  ==========  =====

The taper's second and third stages take 21.5 and 19.5 uW each. The
through-current, taken as the smaller of a stage's pull-up and pull-down
currents at each instant, is under 1 fC a window in every stage except the
pair between w and wb, where it is 53 of 62 fC. The taps also carry the
gate-coupling currents, so this is an estimate, but it leaves little for a
last stage with separate, non-overlapping inputs to save.

What the numbers point to
-------------------------

Forming the window in the quiet domain and shifting EN's and ENB's windows
on their own would take the level chains, the window gates and the pair off
the rail: about 45% of the slope and about 90 uW at tt, 1.2 V, against the
gates and shifters that the quiet domain would then need. The window's
slope response halves only if the taper loses a stage as well, and the edge
at the gates still needs a sharper input to the last stage, which a
predriver for each of its two devices could give at the same power.

Candidates tried
----------------

Two candidates were run on the window bench at every corner and rail end,
each in a scratch copy of the cells that is not kept in the repository.

**The window formed in the quiet domain.** A NAND of S and PB in the
one-shot's domain, with an inverter and a matching transmission gate, gave
the window and its complement; S and PB carried the window and SB and P its
complement into the two shifters, and the driver kept only its two tapers.
ENB formed no window at four of the six points. At tt, 1.32 V the window was
258.6 ps with EN and ENB 67.6 ps apart, and at ff_hot, 1.32 V 198.4 ps and
53.4 ps. The shifter is built for rising edges: at tt, 0.90 V its output rose
74 ps after its input and fell 131 ps after it, and the stop shifter's
output, which now had to fall for the window, stayed above 0.28 V. In the
present driver both window edges come from rising shifter outputs (S and P),
which is why the window gates sit on the rail.

With the shifter's NMOS from INB on its output at 3 um (0.6 um in the cell),
so that the output falls from the quiet input as the PMOS from INB lets it
rise, the balance turned with the rail instead: the window was 128.0 ps with
EN and ENB 63.7 ps apart at tt, 0.90 V and 206.5 ps with 27.4 ps at tt,
1.32 V, and ss_cold gave no window at 0.90 V and no ENB window at 1.32 V.

**Separate predrivers for the last stage.** The taper's third stage was
split in two, one half for each device of the last stage:

==============================================  =========  ===========
Predrivers for the PMOS and the NMOS (P/N, um)  Edge (ps)  Window (ps)
==============================================  =========  ===========
24/16 and 16/8                                  35.7       249.3
16/32 and 24/4 (PMOS gate pulled down hardest)  50.6       236.8
32/16 and 8/16 (non-overlapping)                38.5       287.8
Present driver (one 48/24 stage)                33.8       241.6
==============================================  =========  ===========

These are the slowest edges and the windows at ss_cold, 0.90 V. The
non-overlapping pair also put EN and ENB 44.0 ps apart there. Each device's
gate then has a stage of its own, but each predriver carries the same load
per width as before, and holding one device off while the other turns on
delays the edge it makes.

Steadying the latency
---------------------

A stage whose current is set from the quiet domain and whose swing is the
rail has a delay of about C V / I, which rises with the rail by its delay
over the rail. Cancelling the path's -2.8 ps/mV at ss_cold, 0.90 V that way
would take about 2.5 ns of such delay, and cancelling -0.38 ps/mV at tt,
1.2 V about 460 ps. Stages like these can trim the slope, but they cannot
halve it without adding more latency than the path has.

Status
------

Neither candidate is kept, and the driver is unchanged: window_edges stays
unmet at ss_cold, VRAIL 0.90 V, with 33.8 ps as its best figure, and every
row stands as it did on commit e303c6f. The window_slope rows are pending
with 0.545, 0.812 and 0.358 ps/mV. A quiet-domain window needs a shifter
whose falling output keeps pace with its rising one at every corner and
rail, and the one variant tried turned with the rail. Until one does, the
rail stages between the shifter and the gates can only be made fewer where
the window gates stay, and the readout of a code sweep, which the model
corrects with each edge's transit, carries the slope that is left.
