.subckt pair A Y VDD VSS
X$1 MID A VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07
X$2 MID A VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$3 Y MID VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07 as=1e-13
X$4 Y MID VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
Cext_1 MID VSS 0.25f
Cext_2 A MID 0.125f
Cext_3 Y VDD 0.5f
.ends
