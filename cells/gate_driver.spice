* ring gate driver

.subckt gate_driver SR PR EN ENB VRAIL VSS

* start levels
* SR reaches the window gates as a level in both polarities, sa2 after two
* inverters and sb3 after three. The cross-coupled pairs tie the two chains
* together. sb3 still leads sa2 by 8 ps at 1.32 V and up to 40 ps at 0.90 V,
* and the NOR's slower stacked PMOS takes that lead back. The stop side is a
* copy, so SR and PR carry equal loads.
XMsa1p sa1 SR VRAIL VRAIL sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsa1n sa1 SR VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMsa2p sa2 sa1 VRAIL VRAIL sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMsa2n sa2 sa1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMsb1p sb1 SR VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsb1n sb1 SR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsb2p sb2 sb1 VRAIL VRAIL sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsb2n sb2 sb1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsb3p sb3 sb2 VRAIL VRAIL sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMsb3n sb3 sb2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMsx12ap sa1 sb2 VRAIL VRAIL sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsx12an sa1 sb2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMsx12bp sb2 sa1 VRAIL VRAIL sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsx12bn sb2 sa1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMsx23ap sa2 sb3 VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsx23an sa2 sb3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsx23bp sb3 sa2 VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsx23bn sb3 sa2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stop levels
XMpa1p pa1 PR VRAIL VRAIL sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpa1n pa1 PR VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMpa2p pa2 pa1 VRAIL VRAIL sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMpa2n pa2 pa1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMpb1p pb1 PR VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpb1n pb1 PR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb2p pb2 pb1 VRAIL VRAIL sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMpb2n pb2 pb1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpb3p pb3 pb2 VRAIL VRAIL sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMpb3n pb3 pb2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMpx12ap pa1 pb2 VRAIL VRAIL sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpx12an pa1 pb2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMpx12bp pb2 pa1 VRAIL VRAIL sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpx12bn pb2 pa1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMpx23ap pa2 pb3 VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpx23an pa2 pb3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpx23bp pb3 pa2 VRAIL VRAIL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpx23bn pb3 pa2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* window NAND, EN side
* wb is low from the start edge (sa2 rising) to the stop edge (pb3 falling).
* The start input sits next to wb, since wn is already discharged when it rises.
XMwn1 wb sa2 wn VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMwn2 wn pb3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMwp1 wb sa2 VRAIL VRAIL sg13_lv_pmos w=5.5u l=0.13u ng=4 as=1.4575p ad=1.045p ps=10.37u pd=7.02u
XMwp2 wb pb3 VRAIL VRAIL sg13_lv_pmos w=5.5u l=0.13u ng=4 as=1.4575p ad=1.045p ps=10.37u pd=7.02u

* window NOR, ENB side
* It mirrors the NAND, with w high from sb3 falling to pa2 rising. Its stacked
* PMOS are twice the NAND's stacked NMOS, and the widths of the two gates set
* the opening and closing skew between EN and ENB.
XMvp1 w sb3 vp VRAIL sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMvp2 vp pa2 VRAIL VRAIL sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMvn1 w sb3 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XMvn2 w pa2 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u

* window alignment
XMxwap w wb VRAIL VRAIL sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMxwan w wb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMxwbp wb w VRAIL VRAIL sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMxwbn wb w VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* EN taper
* The window travels here as a pulse, and a steeper taper than fan-out 2
* shortens it at 0.90 V. e4 is larger than the last stage, which then sees
* a short input edge.
XMe1p e1 wb VRAIL VRAIL sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMe1n e1 wb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMe2p e2 e1 VRAIL VRAIL sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMe2n e2 e1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMe3p e3 e2 VRAIL VRAIL sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMe3n e3 e2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMe4p e4 e3 VRAIL VRAIL sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMe4n e4 e3 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMe5p EN e4 VRAIL VRAIL sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMe5n EN e4 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ENB taper, a copy of the EN taper
XMf1p f1 w VRAIL VRAIL sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMf1n f1 w VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMf2p f2 f1 VRAIL VRAIL sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMf2n f2 f1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMf3p f3 f2 VRAIL VRAIL sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMf3n f3 f2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMf4p f4 f3 VRAIL VRAIL sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMf4n f4 f3 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMf5p ENB f4 VRAIL VRAIL sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMf5n ENB f4 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* taper alignment
XMxe1p e1 f1 VRAIL VRAIL sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMxe1n e1 f1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMxf1p f1 e1 VRAIL VRAIL sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMxf1n f1 e1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
XCsa1 sa1 VSS cparasitic c=1f
XCsa2 sa2 VSS cparasitic c=1f
XCsb1 sb1 VSS cparasitic c=1f
XCsb2 sb2 VSS cparasitic c=1f
XCsb3 sb3 VSS cparasitic c=1f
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
XCe4 e4 VSS cparasitic c=1f
XCf1 f1 VSS cparasitic c=1f
XCf2 f2 VSS cparasitic c=1f
XCf3 f3 VSS cparasitic c=1f
XCf4 f4 VSS cparasitic c=1f

.ends gate_driver
