* schmitt level-up buffer

.subckt schmitt_buf A Y VRAIL VDDQ VSS

* input trigger on VRAIL
XMp1 pm A VRAIL VRAIL sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2 s A pm VRAIL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpf pm s VSS VRAIL sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn1 nm A VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMn2 s A nm VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMnf nm s VRAIL VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* complement on VRAIL
XMip sb s VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin sb s VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* cross-coupled shift to VDDQ
* The pull-downs see only 0.90 V of gate drive against a 1.32 V PMOS, so
* they are five times wider and the PMOS is long.
XMna ya sb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMnb yb s VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpa ya yb VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb yb ya VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter on VDDQ
XMop Y ya VDDQ VDDQ sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMon Y ya VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dummy load on yb
* It matches the output inverter on ya, so both latch nodes switch alike.
XMdp VDDQ yb VDDQ VDDQ sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdn VSS yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
XCs s VSS cparasitic c=1f
XCsb sb VSS cparasitic c=1f
XCya ya VSS cparasitic c=1f
XCyb yb VSS cparasitic c=1f
XCy Y VSS cparasitic c=1f

.ends schmitt_buf
