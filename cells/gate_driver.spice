* ring gate driver

.subckt gate_driver IN EN ENB VRAIL VSS

* input buffer
* Strong enough that a 200 ps window still swings fully at c1 and c2 at
* VRAIL 0.90 V; at half this size it died here.
XMc1p c1 IN VRAIL VRAIL sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u
XMc1n c1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2p c2 c1 VRAIL VRAIL sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc2n c2 c1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* EN branch
* e1 and e2 are skewed so that opening and closing delays stay equal from
* 0.90 V to 1.32 V.
XMe1p e1 c2 VRAIL VRAIL sg13_lv_pmos w=2.1u l=0.13u as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMe1n e1 c2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMe2p e2 e1 VRAIL VRAIL sg13_lv_pmos w=5.5u l=0.13u as=1.87p ad=1.87p ps=11.68u pd=11.68u
XMe2n e2 e1 VSS VSS sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMe3p e3 e2 VRAIL VRAIL sg13_lv_pmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMe3n e3 e2 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* last stages in two halves, sized for about 25 fF of ring load
XMe4ap EN e3 VRAIL VRAIL sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMe4an EN e3 VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMe4bp EN e3 VRAIL VRAIL sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMe4bn EN e3 VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ENB branch
* The always-on transmission gate stands in for the first EN inverter, so both
* branches have equal delay with opposite parity. Its PMOS width sets the
* opening skew at a low rail.
XMtn f1 VRAIL c2 VSS sg13_lv_nmos w=0.85u l=0.13u as=0.289p ad=0.289p ps=2.38u pd=2.38u
XMtp f1 VSS c2 VRAIL sg13_lv_pmos w=1.65u l=0.13u as=0.561p ad=0.561p ps=3.98u pd=3.98u
XMf1p f2 f1 VRAIL VRAIL sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMf1n f2 f1 VSS VSS sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMf2p f3 f2 VRAIL VRAIL sg13_lv_pmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMf2n f3 f2 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMf3ap ENB f3 VRAIL VRAIL sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMf3an ENB f3 VSS VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMf3bp ENB f3 VRAIL VRAIL sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMf3bn ENB f3 VSS VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* wire loads
XCc1 c1 VSS cparasitic c=1f
XCc2 c2 VSS cparasitic c=1f
XCe1 e1 VSS cparasitic c=1f
XCe2 e2 VSS cparasitic c=1f
XCe3 e3 VSS cparasitic c=1f
XCf1 f1 VSS cparasitic c=1f
XCf2 f2 VSS cparasitic c=1f
XCf3 f3 VSS cparasitic c=1f

.ends gate_driver
