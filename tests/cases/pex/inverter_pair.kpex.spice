*** written in the form of KLayout-PEX's netlists, with layout net names
.SUBCKT pair VSS A Y VDD \$I3
X$1 \$I3 A VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07
X$2 \$I3 A VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$3 Y \$I3 VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07
+ as=1e-13
X$4 Y \$I3 VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
Cext_1 \$I3 VSS 0.25f
Cext_2 A \$I3 0.125f
Cext_3 Y VDD 0.5f
.ENDS pair
