* area test cell

.subckt pair A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.5u
XM2 Y A VDD VDD sg13_lv_pmos w=1e-6
+ l=0.63e-6
XM3 Y A VSS VSS sg13_lv_nmos w=2u l=130n ng=2
XR1 A Y VSS rppd w=0.5u l=6.2u
XC1 Y VSS cparasitic c=1f
.ends pair
