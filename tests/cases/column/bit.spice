* Extracted-bit stand-in with round wire loads: ML carries 2 fF and each search line 1 fF.
.subckt tincup_bit BL1 BL1B BL2 BL2B WL SL SLB ML VDD VGND VSS
X$1 xcompare_NA D1 ML VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07 as=1.005e-13 ad=5.55e-14 ps=1.34e-06 pd=7.4e-07
X$2 VGND SLB xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07 as=5.55e-14 ad=1.08e-13 ps=7.4e-07 pd=1.09e-06
X$3 xcompare_NB SL VGND VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07 as=1.08e-13 ad=5.55e-14 ps=1.09e-06 pd=7.4e-07
X$4 ML D2 xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07 as=5.55e-14 ad=1.005e-13 ps=7.4e-07 pd=1.34e-06
X$5 D1 WL BL1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$6 BL1B WL D1B VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$7 D2 WL BL2 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$8 BL2B WL D2B VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
Cext_1 ML VSS 1.5f
Cext_2 ML SL 0.25f
Cext_3 ML SLB 0.25f
Cext_4 SL VGND 0.75f
Cext_5 SLB VGND 0.5f
Cext_6 SLB D1 0.25f
Cext_7 D1 D1B 0.2f
Cext_8 D2 D2B 0.2f
Cext_9 xcompare_NA VSS 0.05f
Cext_10 xcompare_NB VSS 0.05f
Cext_11 VDD VSS 0.4f
.ends
