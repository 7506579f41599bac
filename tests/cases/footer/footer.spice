* Three roles at the sizes of tincup.floorplan.SIZES, the main switch in four fingers
.subckt tincup_footer VGND ACT RET VDD VSS
X$1 INNER VGND VGND VSS sg13_lv_nmos w=3e-07 l=1.3e-07
X$2 VSS RET INNER VSS sg13_lv_nmos w=3e-07 l=1.3e-07
X$3 VGND ACT VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-07
X$4 VSS ACT VGND VSS sg13_lv_nmos w=5e-07 l=1.3e-07
X$5 VGND ACT VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-07
X$6 VSS ACT VGND VSS sg13_lv_nmos w=5e-07 l=1.3e-07
Cext_1 VGND VSS 1f
.ends
