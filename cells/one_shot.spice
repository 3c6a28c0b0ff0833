* window one-shot

.subckt one_shot CLKD ARM TRIM1 TRIM0 WIN WINB VDDQ VSS

* RC delay
* CLKD drives the poly resistor directly, so the pulse width rests mostly on
* R and C and only one gate delay tracks the MOS corner.
XRd CLKD r VSS rppd w=0.5e-6 l=7.5e-6
* PMOS gate capacitor, inverted over the rising half of r
XMcp0 VDDQ r VDDQ VDDQ sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* detector
* strong NMOS keeps the threshold low and the edge into the gate short
XMsp e r VDDQ VDDQ sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsn e r VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* trim loads
* A PMOS whose source and drain sit on a TRIM pin adds its inversion
* capacitance only while that pin is high. TRIM1 carries two units.
XMt00 TRIM0 r TRIM0 VDDQ sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMt10 TRIM1 r TRIM1 VDDQ sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMt11 TRIM1 r TRIM1 VDDQ sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* window gate
* CLKD sits next to x, so the opening edge does not wait for the stack.
XMg1n x CLKD g1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg2n g1 e g2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg3n g2 ARM VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg1p x CLKD VDDQ VDDQ sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg2p x e VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg3p x ARM VDDQ VDDQ sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* outputs
* The always-on transmission gate matches the extra inverter in the WINB path.
XMtn xd VDDQ x VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtp xd VSS x VDDQ sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMwp WIN xd VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwn WIN xd VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1p xb x VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1n xb x VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2p WINB xb VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb2n WINB xb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
XCr r VSS cparasitic c=1f
XCe e VSS cparasitic c=1f
XCx x VSS cparasitic c=1f
XCg1 g1 VSS cparasitic c=1f
XCg2 g2 VSS cparasitic c=1f
XCxd xd VSS cparasitic c=1f
XCxb xb VSS cparasitic c=1f
XCWIN WIN VSS cparasitic c=1f
XCWINB WINB VSS cparasitic c=1f

.ends one_shot
