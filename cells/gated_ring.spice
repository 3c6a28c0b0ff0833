* gated ring oscillator core

.subckt gated_ring EN ENB RUN TAP VRAIL VSS

* Three stages, so the period is six stage delays. Each stage is a clocked
* inverter with its enable devices next to the output, then a transmission
* gate. With the enables at the rails instead, the charge left on the virtual
* rails kept moving the output after the window closed and the gated count
* ran 40% high at 0.90 V.

* Enable and gate widths
* Each stage's enable pair and transmission gate are sized so that the
* channel and overlap charge of EN and ENB on x and h cancel at a window
* edge, for a held high and a held low node alike. The PMOS are wider because
* less of their charge reaches the node.

* stage 0: NAND of h2 and RUN
XM0pa vp0 h2 VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0pr vp0 RUN VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wider enables for the three-high pull-down
XM0ph x0 ENB vp0 VRAIL sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM0nf x0 EN s0 VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM0na s0 h2 vn0 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* RUN moves only between bursts, so its wide device costs no speed
XM0nr vn0 RUN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM0tn h0 EN x0 VSS sg13_lv_nmos w=0.78u l=0.13u as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
XM0tp h0 ENB x0 VRAIL sg13_lv_pmos w=0.82u l=0.13u as=0.2788p ad=0.2788p ps=2.32u pd=2.32u

* stage 1: clocked inverter and transmission gate
XM1p vp1 h0 VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1ph x1 ENB vp1 VRAIL sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XM1nf x1 EN vn1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM1n vn1 h0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
* Below about 0.8u the transmission gate sets the stage delay; wider buys
* little and loads EN and ENB. The 0.78/0.82 split balances its charge.
XM1tn h1 EN x1 VSS sg13_lv_nmos w=0.78u l=0.13u as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
XM1tp h1 ENB x1 VRAIL sg13_lv_pmos w=0.82u l=0.13u as=0.2788p ad=0.2788p ps=2.32u pd=2.32u

* stage 2: clocked inverter and transmission gate
XM2p vp2 h1 VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2ph x2 ENB vp2 VRAIL sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XM2nf x2 EN vn2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM2n vn2 h1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM2tn h2 EN x2 VSS sg13_lv_nmos w=0.78u l=0.13u as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
XM2tp h2 ENB x2 VRAIL sg13_lv_pmos w=0.82u l=0.13u as=0.2788p ad=0.2788p ps=2.32u pd=2.32u

* tap reader
* A small clocked inverter whose output tx holds between windows like a ring
* node. At ss_cold, 0.90 V, one transition of h2 spans several windows, so a
* keeper here undid each window's progress and TAP never moved. It is sized
* to drive the latch's input stage, and h0 and h1 carry equal dummies.
XMtp tvp h2 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtph tx ENB tvp VRAIL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtnf tx EN tvn VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMtn tvn h2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* tap latch
* Transparent inside the window and holding between windows, so a held
* mid-rail tx draws no crowbar current and a rail step during the hold cannot
* flip TAP. Its input stage and tz's inverter are wide so that a flip ends
* inside one window at ss_cold, 0.90 V, with the drawn wiring on ty and tz.
XMlp lvp tx VRAIL VRAIL sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMlpg ty ENB lvp VRAIL sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMlng ty EN lvn VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMln lvn tx VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMzp tz ty VRAIL VRAIL sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMzn tz ty VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMfp fvp tz VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfpg ty EN fvp VRAIL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfng ty ENB fvn VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMfn fvn tz VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* tap output
XMop TAP tz VRAIL VRAIL sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMon TAP tz VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummy reader inputs
* h0 and h1 see the same gate load as h2, so the three stages stay equal.
XMd0p VRAIL h0 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd0n VSS h0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMd1p VRAIL h1 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd1n VSS h1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends gated_ring
