* level shifter, VDDQ to VRAIL

.subckt level_shifter IN INB OUT VRAIL VSS

* cross-coupled pair
* The series PMOS gated by each input turns its side off before the NMOS
* pulls down, which keeps the 1.08 V to 1.32 V shift at ss_cold fast.
XMn1 nb IN VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMn2 n INB VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMp1 pa n VRAIL VRAIL sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMp2 pb nb VRAIL VRAIL sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMi1 nb IN pa VRAIL sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMi2 n INB pb VRAIL sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output
* OUT rises after nb falls but would fall only after nb has risen. The small
* NMOS on INB starts the falling edge early, and the PMOS on INB starts the
* rising edge early, so both edges are one stage from the input. With the
* NMOS alone a 200 ps window shrank to a runt at VRAIL 0.90 V. The rising
* pull-ups are wide so that OUT rises fast into the driver's chains, whose
* threshold offsets then move the window edges less.
XMop OUT nb VRAIL VRAIL sg13_lv_pmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
XMon OUT nb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMx OUT INB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* The PMOS on INB leaks a little where VDDQ 1.08 V sits below VRAIL 1.32 V;
* the cross-coupled pair still holds OUT low there.
XMy OUT INB VRAIL VRAIL sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u

* wire loads
XCnb nb VSS cparasitic c=1f
XCn n VSS cparasitic c=1f
XCpa pa VSS cparasitic c=1f
XCpb pb VSS cparasitic c=1f
XCOUT OUT VSS cparasitic c=1f

.ends level_shifter
