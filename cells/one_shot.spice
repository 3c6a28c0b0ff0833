* window one-shot

.subckt one_shot CLKD ARM TRIM1 TRIM0 S SB P PB VDDQ VSS

* start gate
* CLKD sits next to sb0, so the start edge does not wait for the stack.
XMg1n sb0 CLKD g1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg2n g1 ARM VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg1p sb0 CLKD VDDQ VDDQ sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMg2p sb0 ARM VDDQ VDDQ sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* RC driver
XMdp d sb0 VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdn d sb0 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RC delay
XRd d r VSS rppd w=0.5e-6 l=5.2e-6
* PMOS gate capacitor, inverted over the rising half of r
XMcp0 VDDQ r VDDQ VDDQ sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim loads
* A PMOS whose source and drain sit on a TRIM pin adds its inversion
* capacitance only while that pin is high. TRIM1 carries two units.
XMt00 TRIM0 r TRIM0 VDDQ sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMt10 TRIM1 r TRIM1 VDDQ sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMt11 TRIM1 r TRIM1 VDDQ sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* stop detector
* Balanced, so its threshold stays near VDDQ/2 at every corner. A detector
* with a strong NMOS switched early at ff_hot and late at ss_cold and spread
* the window by 1.7 between the two. Its NMOS is 2 um rather than 1 um, so
* that its threshold offset moves the stop edge less on the slow RC ramp.
XMsp pb0 r VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMsn pb0 r VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* start delay
* Copies of the RC driver and the detector, so that their delays cancel in
* the window and R and C alone set it.
XMxp sx sb0 VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMxn sx sb0 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMyp sb1 sx VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMyn sb1 sx VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* start buffer
* The always-on transmission gate matches the extra inverter in the SB path.
XMstn st VDDQ sb1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMstp st VSS sb1 VDDQ sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsop S st VDDQ VDDQ sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMson S st VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsip si sb1 VDDQ VDDQ sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsin si sb1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMsbp SB si VDDQ VDDQ sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMsbn SB si VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* stop buffer, a copy of the start buffer
XMptn pt VDDQ pb0 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMptp pt VSS pb0 VDDQ sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMpop P pt VDDQ VDDQ sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMpon P pt VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpip pi pb0 VDDQ VDDQ sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpin pi pb0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMpbp PB pi VDDQ VDDQ sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMpbn PB pi VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
XCsb0 sb0 VSS cparasitic c=1f
XCg1 g1 VSS cparasitic c=1f
XCd d VSS cparasitic c=1f
XCr r VSS cparasitic c=1f
XCpb0 pb0 VSS cparasitic c=1f
XCsx sx VSS cparasitic c=1f
XCsb1 sb1 VSS cparasitic c=1f
XCst st VSS cparasitic c=1f
XCsi si VSS cparasitic c=1f
XCpt pt VSS cparasitic c=1f
XCpi pi VSS cparasitic c=1f
XCS S VSS cparasitic c=1f
XCSB SB VSS cparasitic c=1f
XCP P VSS cparasitic c=1f
XCPB PB VSS cparasitic c=1f

.ends one_shot
