* tincup_precharge in the form of build/pex, with the keeper drawn as two fingers
.subckt tincup_precharge ML PREB MISS VDD VSS
X$1 VDD MISS ML VDD sg13_lv_pmos w=1.5e-07 l=1e-06 as=1.005e-13 ad=5.55e-14 ps=1.34e-06 pd=7.4e-07
X$2 MISS ML VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07 as=5.55e-14 ad=1.005e-13 ps=7.4e-07 pd=1.34e-06
X$3 MISS ML VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07 as=1.005e-13 ad=1.005e-13 ps=1.34e-06 pd=1.34e-06
X$4 ML PREB VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
X$5 ML MISS VDD VDD sg13_lv_pmos w=1.5e-07 l=1e-06 as=1.005e-13 ad=5.55e-14 ps=1.34e-06 pd=7.4e-07
Cext_1 MISS ML 0.187726f
Cext_2 ML PREB 0.117781f
Cext_3 ML VSS 0.5f
Cext_4 PREB VDD 1.0f
Cext_5 MISS VSS 0.25f
.ends
