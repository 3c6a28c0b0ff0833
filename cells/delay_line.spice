* programmable clock delay line

.subckt delay_line CLK CKE POL D4 D3 D2 D1 D0 CLKD VDDQ VSS

* clock gate and polarity select
* The gates that switch every clock at any code are 0.3 um.
XMg0pa n0 CLK VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg0pb n0 CKE VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg0na n0 CLK g0s VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg0nb g0s CKE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg1p c n0 VDDQ VDDQ sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMg1n c n0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg2p polb POL VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg2n polb POL VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMg3pa p1 c VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg3pb p1 polb VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg3na p1 c g3s VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg3nb g3s polb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg4pa p2 n0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg4pb p2 POL VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg4na p2 n0 g4s VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg4nb g4s POL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg5pa a0 p1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg5pb a0 p2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg5na a0 p1 g5s VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg5nb g5s p2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* section 0, 1 step
* A step is one loaded inverter, so an inverter pair cannot make the odd
* step. The long MOS capacitor on the gated node makes it instead.
XMs0ip db0 D0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0in db0 D0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMs0dpa t0_0 a0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0dpb t0_0 D0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0dna t0_0 a0 s0ds VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0dnb s0ds D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0bpa b0 a0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0bpb b0 db0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0bna b0 a0 s0bs VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0bnb s0bs db0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK0_g VSS t0_0 VSS VSS sg13_lv_nmos w=0.9u l=0.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMs0mpa a1 t0_0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0mpb a1 b0 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0mna a1 t0_0 s0ms VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0mnb s0ms b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* section 1, 2 steps
* The MOS capacitor on each gated node matches the delay of the bypass
* NAND, which drives the merge gate directly.
* Each step costs its load times VDDQ squared every clock, up to the tap, so
* the steps are minimum-width inverters with a long NMOS and the smallest
* MOS capacitor: weak stages reach the step with the least load.
XMs1ip db1 D1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1in db1 D1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMs1dpa t1_0 a1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1dpb t1_0 D1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1dna t1_0 a1 s1ds VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1dnb s1ds D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1bpa b1 a1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1bpb b1 db1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1bna b1 a1 s1bs VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1bnb s1bs db1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK1_g VSS t1_0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMs1e0p t1_1 t1_0 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs1e0n t1_1 t1_0 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK1_0 VSS t1_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs1e1p t1_2 t1_1 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs1e1n t1_2 t1_1 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK1_1 VSS t1_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs1mpa a2 t1_2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1mpb a2 b1 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1mna a2 t1_2 s1ms VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1mnb s1ms b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* section 2, 4 steps
XMs2ip db2 D2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2in db2 D2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMs2dpa t2_0 a2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2dpb t2_0 D2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2dna t2_0 a2 s2ds VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2dnb s2ds D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2bpa b2 a2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2bpb b2 db2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2bna b2 a2 s2bs VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2bnb s2bs db2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2_g VSS t2_0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMs2e0p t2_1 t2_0 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2e0n t2_1 t2_0 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK2_0 VSS t2_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2e1p t2_2 t2_1 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2e1n t2_2 t2_1 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK2_1 VSS t2_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2e2p t2_3 t2_2 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2e2n t2_3 t2_2 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK2_2 VSS t2_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2e3p t2_4 t2_3 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2e3n t2_4 t2_3 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK2_3 VSS t2_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2mpa a3 t2_4 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2mpb a3 b2 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2mna a3 t2_4 s2ms VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2mnb s2ms b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* section 3, 8 steps
XMs3ip db3 D3 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3in db3 D3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMs3dpa t3_0 a3 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3dpb t3_0 D3 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3dna t3_0 a3 s3ds VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3dnb s3ds D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3bpa b3 a3 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3bpb b3 db3 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3bna b3 a3 s3bs VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3bnb s3bs db3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK3_g VSS t3_0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMs3e0p t3_1 t3_0 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e0n t3_1 t3_0 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_0 VSS t3_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e1p t3_2 t3_1 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e1n t3_2 t3_1 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_1 VSS t3_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e2p t3_3 t3_2 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e2n t3_3 t3_2 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_2 VSS t3_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e3p t3_4 t3_3 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e3n t3_4 t3_3 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_3 VSS t3_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e4p t3_5 t3_4 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e4n t3_5 t3_4 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_4 VSS t3_5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e5p t3_6 t3_5 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e5n t3_6 t3_5 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_5 VSS t3_6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e6p t3_7 t3_6 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e6n t3_7 t3_6 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_6 VSS t3_7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e7p t3_8 t3_7 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3e7n t3_8 t3_7 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_7 VSS t3_8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs3mpa a4 t3_8 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3mpb a4 b3 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3mna a4 t3_8 s3ms VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3mnb s3ms b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* section 4, 16 steps
XMs4ip db4 D4 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4in db4 D4 VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMs4dpa t4_0 a4 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4dpb t4_0 D4 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4dna t4_0 a4 s4ds VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4dnb s4ds D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4bpa b4 a4 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4bpb b4 db4 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4bna b4 a4 s4bs VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4bnb s4bs db4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK4_g VSS t4_0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMs4e0p t4_1 t4_0 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e0n t4_1 t4_0 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_0 VSS t4_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e1p t4_2 t4_1 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e1n t4_2 t4_1 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_1 VSS t4_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e2p t4_3 t4_2 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e2n t4_3 t4_2 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_2 VSS t4_3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e3p t4_4 t4_3 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e3n t4_4 t4_3 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_3 VSS t4_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e4p t4_5 t4_4 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e4n t4_5 t4_4 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_4 VSS t4_5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e5p t4_6 t4_5 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e5n t4_6 t4_5 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_5 VSS t4_6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e6p t4_7 t4_6 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e6n t4_7 t4_6 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_6 VSS t4_7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e7p t4_8 t4_7 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e7n t4_8 t4_7 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_7 VSS t4_8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e8p t4_9 t4_8 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e8n t4_9 t4_8 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_8 VSS t4_9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e9p t4_10 t4_9 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e9n t4_10 t4_9 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_9 VSS t4_10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e10p t4_11 t4_10 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e10n t4_11 t4_10 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_10 VSS t4_11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e11p t4_12 t4_11 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e11n t4_12 t4_11 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_11 VSS t4_12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e12p t4_13 t4_12 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e12n t4_13 t4_12 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_12 VSS t4_13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e13p t4_14 t4_13 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e13n t4_14 t4_13 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_13 VSS t4_14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e14p t4_15 t4_14 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e14n t4_15 t4_14 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_14 VSS t4_15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e15p t4_16 t4_15 VDDQ VDDQ sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4e15n t4_16 t4_15 VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK4_15 VSS t4_16 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs4mpa a5 t4_16 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4mpb a5 b4 VDDQ VDDQ sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4mna a5 t4_16 s4ms VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4mnb s4ms b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer
XMo1p ob a5 VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMo1n ob a5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMo2p CLKD ob VDDQ VDDQ sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMo2n CLKD ob VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
XCa0 a0 VSS cparasitic c=1f
XCp1 p1 VSS cparasitic c=1f
XCp2 p2 VSS cparasitic c=1f
XCn0 n0 VSS cparasitic c=1f
XCc c VSS cparasitic c=1f
XCpolb polb VSS cparasitic c=1f
XCdb0 db0 VSS cparasitic c=1f
XCb0 b0 VSS cparasitic c=1f
XCa1 a1 VSS cparasitic c=1f
XCdb1 db1 VSS cparasitic c=1f
XCb1 b1 VSS cparasitic c=1f
XCa2 a2 VSS cparasitic c=1f
XCt1_0 t1_0 VSS cparasitic c=1f
XCt1_1 t1_1 VSS cparasitic c=1f
XCdb2 db2 VSS cparasitic c=1f
XCb2 b2 VSS cparasitic c=1f
XCa3 a3 VSS cparasitic c=1f
XCt2_0 t2_0 VSS cparasitic c=1f
XCt2_1 t2_1 VSS cparasitic c=1f
XCt2_2 t2_2 VSS cparasitic c=1f
XCt2_3 t2_3 VSS cparasitic c=1f
XCdb3 db3 VSS cparasitic c=1f
XCb3 b3 VSS cparasitic c=1f
XCa4 a4 VSS cparasitic c=1f
XCt3_0 t3_0 VSS cparasitic c=1f
XCt3_1 t3_1 VSS cparasitic c=1f
XCt3_2 t3_2 VSS cparasitic c=1f
XCt3_3 t3_3 VSS cparasitic c=1f
XCt3_4 t3_4 VSS cparasitic c=1f
XCt3_5 t3_5 VSS cparasitic c=1f
XCt3_6 t3_6 VSS cparasitic c=1f
XCt3_7 t3_7 VSS cparasitic c=1f
XCdb4 db4 VSS cparasitic c=1f
XCb4 b4 VSS cparasitic c=1f
XCa5 a5 VSS cparasitic c=1f
XCt4_0 t4_0 VSS cparasitic c=1f
XCt4_1 t4_1 VSS cparasitic c=1f
XCt4_2 t4_2 VSS cparasitic c=1f
XCt4_3 t4_3 VSS cparasitic c=1f
XCt4_4 t4_4 VSS cparasitic c=1f
XCt4_5 t4_5 VSS cparasitic c=1f
XCt4_6 t4_6 VSS cparasitic c=1f
XCt4_7 t4_7 VSS cparasitic c=1f
XCt4_8 t4_8 VSS cparasitic c=1f
XCt4_9 t4_9 VSS cparasitic c=1f
XCt4_10 t4_10 VSS cparasitic c=1f
XCt4_11 t4_11 VSS cparasitic c=1f
XCt4_12 t4_12 VSS cparasitic c=1f
XCt4_13 t4_13 VSS cparasitic c=1f
XCt4_14 t4_14 VSS cparasitic c=1f
XCt4_15 t4_15 VSS cparasitic c=1f
XCob ob VSS cparasitic c=1f
XCCLKD CLKD VSS cparasitic c=1f

.ends delay_line
