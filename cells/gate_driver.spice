* ring gate driver

.subckt gate_driver SR PR EN ENB VRAIL VSS

* Level chains and window gates are sized for matching. At ss_cold, VRAIL
* 0.90 V, a threshold offset in a chain moves a window edge by the offset
* over the input slope, and at half these widths mismatch spread the window
* by 30 to 60 ps (sigma) and lost ENB in some samples.

* start level for the NAND
* sa1 is the smaller stage, so that two stages from SR take as long as sb1
* plus the NOR's stacked PMOS.
XMsa1p sa1 SR VRAIL VRAIL sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMsa1n sa1 SR VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsa2p sa2 sa1 VRAIL VRAIL sg13_lv_pmos w=10u l=0.13u ng=6 as=2.4p ad=1.9p ps=16.2133u pd=12.28u
XMsa2n sa2 sa1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u

* start level for the NOR
* One stage only, because the NOR rises through two PMOS in series. Its
* width sets the opening skew.
XMsb1p sb1 SR VRAIL VRAIL sg13_lv_pmos w=4.2u l=0.13u ng=4 as=1.113p ad=0.798p ps=8.42u pd=5.72u
XMsb1n sb1 SR VSS VSS sg13_lv_nmos w=2.1u l=0.13u as=0.714p ad=0.714p ps=4.88u pd=4.88u

* stop level for the NOR
* Two stages against the one of sb1, so the NOR window is one stage
* longer than the window at the shifters, as is the NAND's.
XMpa1p pa1 PR VRAIL VRAIL sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMpa1n pa1 PR VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMpa2p pa2 pa1 VRAIL VRAIL sg13_lv_pmos w=10u l=0.13u ng=6 as=2.4p ad=1.9p ps=16.2133u pd=12.28u
XMpa2n pa2 pa1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u

* stop level for the NAND
XMpb1p pb1 PR VRAIL VRAIL sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMpb1n pb1 PR VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpb2p pb2 pb1 VRAIL VRAIL sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMpb2n pb2 pb1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMpb3p pb3 pb2 VRAIL VRAIL sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMpb3n pb3 pb2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* window NAND
* wb is low from sa2 rising to pb3 falling. The start input sits next to
* wb, since wn is already discharged when it rises.
XMwn1 wb sa2 wn VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMwn2 wn pb3 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMwp1 wb sa2 VRAIL VRAIL sg13_lv_pmos w=11u l=0.13u ng=6 as=2.64p ad=2.09p ps=17.5467u pd=13.28u
XMwp2 wb pb3 VRAIL VRAIL sg13_lv_pmos w=11u l=0.13u ng=6 as=2.64p ad=2.09p ps=17.5467u pd=13.28u

* window NOR
* w is high from sb1 falling to pa2 rising, with the start input next to w.
XMvp1 w sb1 vp VRAIL sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMvp2 vp pa2 VRAIL VRAIL sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMvn1 w sb1 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
* vn2 closes the NOR window; at ss_cold, 0.90 V, 7 um left EN closing 10.6 ps
* late, and 10 um gave 11.7 ps of skew
XMvn2 w pa2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* align w and wb
* This is the only cross-coupled pair. It pulls in the few picoseconds
* left between the two gates. A pair stronger than half of the gates lost the
* window at ss_cold, 0.90 V.
XMxwap w wb VRAIL VRAIL sg13_lv_pmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
XMxwan w wb VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=4 as=1.1925p ad=0.855p ps=8.87u pd=6.02u
XMxwbp wb w VRAIL VRAIL sg13_lv_pmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
XMxwbn wb w VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=4 as=1.1925p ad=0.855p ps=8.87u pd=6.02u

* EN taper
* Three stages at fan-out 2 from the NOR, then a last stage smaller than
* e3, which gives it a short input edge.
XMe1p e1 w VRAIL VRAIL sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMe1n e1 w VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMe2p e2 e1 VRAIL VRAIL sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMe2n e2 e1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMe3p e3 e2 VRAIL VRAIL sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMe3n e3 e2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMe4p EN e3 VRAIL VRAIL sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMe4n EN e3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ENB taper, a copy of the EN taper fed from the NAND
XMf1p f1 wb VRAIL VRAIL sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMf1n f1 wb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMf2p f2 f1 VRAIL VRAIL sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMf2n f2 f1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMf3p f3 f2 VRAIL VRAIL sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMf3n f3 f2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMf4p ENB f3 VRAIL VRAIL sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMf4n ENB f3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* wire loads
XCsa1 sa1 VSS cparasitic c=1f
XCsa2 sa2 VSS cparasitic c=1f
XCsb1 sb1 VSS cparasitic c=1f
XCpa1 pa1 VSS cparasitic c=1f
XCpa2 pa2 VSS cparasitic c=1f
XCpb1 pb1 VSS cparasitic c=1f
XCpb2 pb2 VSS cparasitic c=1f
XCpb3 pb3 VSS cparasitic c=1f
XCwb wb VSS cparasitic c=1f
XCwn wn VSS cparasitic c=1f
XCw w VSS cparasitic c=1f
XCvp vp VSS cparasitic c=1f
XCe1 e1 VSS cparasitic c=1f
XCe2 e2 VSS cparasitic c=1f
XCe3 e3 VSS cparasitic c=1f
XCf1 f1 VSS cparasitic c=1f
XCf2 f2 VSS cparasitic c=1f
XCf3 f3 VSS cparasitic c=1f

.ends gate_driver
