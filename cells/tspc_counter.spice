* tspc ripple counter

.subckt tspc_counter TAP Q3 Q2 Q1 Q0 VRAIL VSS

* Every bit is a TSPC flop whose output o feeds its own D input, so it
* toggles on each rising clock. Bit 0 is clocked by TAP and every later
* bit by the buffer i of the bit below, which rises when that bit falls.
* Q is o buffered twice.
*
* With the clock held, o is latched by the long keepers kp and kn, and a
* high y by ky. A low y and a low x are held only by the off NMOS leakers
* ly and lx, which outweigh the precharge PMOS leakage at ff_hot. An NMOS
* keeper on y fought the evaluation at ss_cold and 0.90 V and miscounted.

* bit 0
XM0p1 a0 o0 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0p2 x0 TAP a0 VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0n3 x0 o0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0p4 y0 TAP VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0n5 y0 x0 b0 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0n6 b0 TAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0p7 o0 y0 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0n8 o0 y0 c0 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM0n9 c0 TAP VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* keepers and leakers
XM0ky y0 Q0 VRAIL VRAIL sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM0ly y0 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM0lx x0 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* buffer, o latch and output
XM0ip i0 o0 VRAIL VRAIL sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM0in i0 o0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM0kp o0 i0 VRAIL VRAIL sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM0kn o0 i0 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM0qp Q0 i0 VRAIL VRAIL sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM0qn Q0 i0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* wire loads
XCo0 o0 VSS cparasitic c=1f
XCx0 x0 VSS cparasitic c=1f
XCy0 y0 VSS cparasitic c=1f
XCi0 i0 VSS cparasitic c=1f
XCQ0 Q0 VSS cparasitic c=1f

* bit 1
XM1p1 a1 o1 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1p2 x1 i0 a1 VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1n3 x1 o1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1p4 y1 i0 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1n5 y1 x1 b1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1n6 b1 i0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1p7 o1 y1 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1n8 o1 y1 c1 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM1n9 c1 i0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* keepers and leakers
XM1ky y1 Q1 VRAIL VRAIL sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM1ly y1 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1lx x1 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* buffer, o latch and output
XM1ip i1 o1 VRAIL VRAIL sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM1in i1 o1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1kp o1 i1 VRAIL VRAIL sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM1kn o1 i1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM1qp Q1 i1 VRAIL VRAIL sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM1qn Q1 i1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* wire loads
XCo1 o1 VSS cparasitic c=1f
XCx1 x1 VSS cparasitic c=1f
XCy1 y1 VSS cparasitic c=1f
XCi1 i1 VSS cparasitic c=1f
XCQ1 Q1 VSS cparasitic c=1f

* bit 2
XM2p1 a2 o2 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2p2 x2 i1 a2 VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2n3 x2 o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2p4 y2 i1 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2n5 y2 x2 b2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2n6 b2 i1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2p7 o2 y2 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2n8 o2 y2 c2 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2n9 c2 i1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* keepers and leakers
XM2ky y2 Q2 VRAIL VRAIL sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2ly y2 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2lx x2 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* buffer, o latch and output
XM2ip i2 o2 VRAIL VRAIL sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM2in i2 o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2kp o2 i2 VRAIL VRAIL sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2kn o2 i2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2qp Q2 i2 VRAIL VRAIL sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2qn Q2 i2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* wire loads
XCo2 o2 VSS cparasitic c=1f
XCx2 x2 VSS cparasitic c=1f
XCy2 y2 VSS cparasitic c=1f
XCi2 i2 VSS cparasitic c=1f
XCQ2 Q2 VSS cparasitic c=1f

* bit 3
XM3p1 a3 o3 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3p2 x3 i2 a3 VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3n3 x3 o3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3p4 y3 i2 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3n5 y3 x3 b3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3n6 b3 i2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3p7 o3 y3 VRAIL VRAIL sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3n8 o3 y3 c3 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM3n9 c3 i2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* keepers and leakers
XM3ky y3 Q3 VRAIL VRAIL sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3ly y3 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3lx x3 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* buffer, o latch and output
XM3ip i3 o3 VRAIL VRAIL sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM3in i3 o3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3kp o3 i3 VRAIL VRAIL sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3kn o3 i3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3qp Q3 i3 VRAIL VRAIL sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM3qn Q3 i3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* wire loads
XCo3 o3 VSS cparasitic c=1f
XCx3 x3 VSS cparasitic c=1f
XCy3 y3 VSS cparasitic c=1f
XCi3 i3 VSS cparasitic c=1f
XCQ3 Q3 VSS cparasitic c=1f

.ends tspc_counter
