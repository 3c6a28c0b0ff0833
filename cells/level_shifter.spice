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
* NMOS alone a 200 ps window shrank to a runt at VRAIL 0.90 V.
XMop OUT nb VRAIL VRAIL sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
XMon OUT nb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMx OUT INB VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* The PMOS on INB leaks a little where VDDQ 1.08 V sits below VRAIL 1.32 V;
* the cross-coupled pair still holds OUT low there.
XMy OUT INB VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCnb nb VSS cparasitic c=1f
XCn n VSS cparasitic c=1f
XCpa pa VSS cparasitic c=1f
XCpb pb VSS cparasitic c=1f
XCOUT OUT VSS cparasitic c=1f

.ends level_shifter
