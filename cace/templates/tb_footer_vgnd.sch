v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {tincup_footer.sym} 0 0 0 0 {name=xactive}
C {lab_pin.sym} -100 -40 0 0 {name=l3 sig_type=std_logic lab=vgnda}
C {lab_pin.sym} -100 -20 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 20 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 40 0 1 {name=l7 sig_type=std_logic lab=0}
C {tincup_tile.sym} -400 0 0 0 {name=xtilea}
C {lab_pin.sym} -500 -430 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -410 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -390 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -370 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -350 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -330 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -310 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -290 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -270 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -250 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -230 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -210 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -190 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -150 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -110 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -90 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -70 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -50 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -30 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -10 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 10 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 50 0 0 {name=l32 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 70 0 0 {name=l33 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 90 0 0 {name=l34 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 110 0 0 {name=l35 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 130 0 0 {name=l36 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 150 0 0 {name=l37 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 170 0 0 {name=l38 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 190 0 0 {name=l39 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 210 0 0 {name=l40 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 230 0 0 {name=l41 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 250 0 0 {name=l42 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 270 0 0 {name=l43 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 290 0 0 {name=l44 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 310 0 0 {name=l45 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 330 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 350 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 370 0 0 {name=l48 sig_type=std_logic lab=vgnda}
C {lab_pin.sym} -500 390 0 0 {name=l49 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 410 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 430 0 0 {name=l51 sig_type=std_logic lab=0}
C {tincup_footer.sym} 0 1200 0 0 {name=xretention}
C {lab_pin.sym} -100 1160 0 0 {name=l52 sig_type=std_logic lab=vgndr}
C {lab_pin.sym} -100 1180 0 0 {name=l53 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 1200 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1220 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1240 0 1 {name=l56 sig_type=std_logic lab=footr}
C {tincup_tile.sym} -400 1200 0 0 {name=xtiler}
C {lab_pin.sym} -500 770 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 790 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 810 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 830 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 850 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 870 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 890 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 910 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 930 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 950 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 970 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 990 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1010 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1030 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1050 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1070 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1090 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1110 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1130 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1150 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1190 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1210 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1230 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1250 0 0 {name=l81 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1270 0 0 {name=l82 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1290 0 0 {name=l83 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1310 0 0 {name=l84 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1330 0 0 {name=l85 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1350 0 0 {name=l86 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1370 0 0 {name=l87 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1390 0 0 {name=l88 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1410 0 0 {name=l89 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1430 0 0 {name=l90 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1450 0 0 {name=l91 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1470 0 0 {name=l92 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1490 0 0 {name=l93 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1510 0 0 {name=l94 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1530 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1550 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1570 0 0 {name=l97 sig_type=std_logic lab=vgndr}
C {lab_pin.sym} -500 1590 0 0 {name=l98 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 1610 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1630 0 0 {name=l100 sig_type=std_logic lab=0}
C {tincup_footer.sym} 0 2400 0 0 {name=xcutoff}
C {lab_pin.sym} -100 2360 0 0 {name=l101 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} -100 2380 0 0 {name=l102 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 2400 0 0 {name=l103 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 2420 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2440 0 1 {name=l105 sig_type=std_logic lab=0}
C {tincup_tile.sym} -400 2400 0 0 {name=xtilec}
C {lab_pin.sym} -500 1970 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1990 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2010 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2030 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2050 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2070 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2090 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2110 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2130 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2150 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2170 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2190 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2210 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2230 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2250 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2270 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2290 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2310 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2330 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2350 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2370 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2390 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2410 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2430 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2450 0 0 {name=l130 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2470 0 0 {name=l131 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2490 0 0 {name=l132 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2510 0 0 {name=l133 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2530 0 0 {name=l134 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2550 0 0 {name=l135 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2570 0 0 {name=l136 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2590 0 0 {name=l137 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2610 0 0 {name=l138 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2630 0 0 {name=l139 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2650 0 0 {name=l140 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2670 0 0 {name=l141 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2690 0 0 {name=l142 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2710 0 0 {name=l143 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2730 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2750 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2770 0 0 {name=l146 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} -500 2790 0 0 {name=l147 sig_type=std_logic lab=0}
C {lab_pin.sym} -500 2810 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 2830 0 0 {name=l149 sig_type=std_logic lab=0}
C {vsource.sym} 300 1300 0 0 {name=VFOOTR value=0 savecurrent=false}
C {lab_pin.sym} 300 1270 0 0 {name=l200 sig_type=std_logic lab=footr}
C {lab_pin.sym} 300 1330 0 0 {name=l201 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -500 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/pex/tincup_tile.spice
.nodeset v(xtilea.xw0b0_D1)=CACE\{vdd\} v(xtilea.xw0b0_D1B)=0 v(xtilea.xw0b0_D2)=0 v(xtilea.xw0b0_D2B)=CACE\{vdd\} v(xtilea.xw0b1_D1)=CACE\{vdd\} v(xtilea.xw0b1_D1B)=0 v(xtilea.xw0b1_D2)=0 v(xtilea.xw0b1_D2B)=CACE\{vdd\} v(xtilea.xw0b2_D1)=CACE\{vdd\} v(xtilea.xw0b2_D1B)=0 v(xtilea.xw0b2_D2)=0 v(xtilea.xw0b2_D2B)=CACE\{vdd\} v(xtilea.xw0b3_D1)=CACE\{vdd\} v(xtilea.xw0b3_D1B)=0 v(xtilea.xw0b3_D2)=0 v(xtilea.xw0b3_D2B)=CACE\{vdd\} v(xtilea.xw0b4_D1)=CACE\{vdd\} v(xtilea.xw0b4_D1B)=0 v(xtilea.xw0b4_D2)=0 v(xtilea.xw0b4_D2B)=CACE\{vdd\} v(xtilea.xw0b5_D1)=CACE\{vdd\} v(xtilea.xw0b5_D1B)=0 v(xtilea.xw0b5_D2)=0 v(xtilea.xw0b5_D2B)=CACE\{vdd\}
.nodeset v(xtilea.xw1b0_D1)=CACE\{vdd\} v(xtilea.xw1b0_D1B)=0 v(xtilea.xw1b0_D2)=0 v(xtilea.xw1b0_D2B)=CACE\{vdd\} v(xtilea.xw1b1_D1)=CACE\{vdd\} v(xtilea.xw1b1_D1B)=0 v(xtilea.xw1b1_D2)=0 v(xtilea.xw1b1_D2B)=CACE\{vdd\} v(xtilea.xw1b2_D1)=CACE\{vdd\} v(xtilea.xw1b2_D1B)=0 v(xtilea.xw1b2_D2)=0 v(xtilea.xw1b2_D2B)=CACE\{vdd\} v(xtilea.xw1b3_D1)=CACE\{vdd\} v(xtilea.xw1b3_D1B)=0 v(xtilea.xw1b3_D2)=0 v(xtilea.xw1b3_D2B)=CACE\{vdd\} v(xtilea.xw1b4_D1)=CACE\{vdd\} v(xtilea.xw1b4_D1B)=0 v(xtilea.xw1b4_D2)=0 v(xtilea.xw1b4_D2B)=CACE\{vdd\} v(xtilea.xw1b5_D1)=CACE\{vdd\} v(xtilea.xw1b5_D1B)=0 v(xtilea.xw1b5_D2)=0 v(xtilea.xw1b5_D2B)=CACE\{vdd\}
.nodeset v(xtiler.xw0b0_D1)=CACE\{vdd\} v(xtiler.xw0b0_D1B)=0 v(xtiler.xw0b0_D2)=0 v(xtiler.xw0b0_D2B)=CACE\{vdd\} v(xtiler.xw0b1_D1)=CACE\{vdd\} v(xtiler.xw0b1_D1B)=0 v(xtiler.xw0b1_D2)=0 v(xtiler.xw0b1_D2B)=CACE\{vdd\} v(xtiler.xw0b2_D1)=CACE\{vdd\} v(xtiler.xw0b2_D1B)=0 v(xtiler.xw0b2_D2)=0 v(xtiler.xw0b2_D2B)=CACE\{vdd\} v(xtiler.xw0b3_D1)=CACE\{vdd\} v(xtiler.xw0b3_D1B)=0 v(xtiler.xw0b3_D2)=0 v(xtiler.xw0b3_D2B)=CACE\{vdd\} v(xtiler.xw0b4_D1)=CACE\{vdd\} v(xtiler.xw0b4_D1B)=0 v(xtiler.xw0b4_D2)=0 v(xtiler.xw0b4_D2B)=CACE\{vdd\} v(xtiler.xw0b5_D1)=CACE\{vdd\} v(xtiler.xw0b5_D1B)=0 v(xtiler.xw0b5_D2)=0 v(xtiler.xw0b5_D2B)=CACE\{vdd\}
.nodeset v(xtiler.xw1b0_D1)=CACE\{vdd\} v(xtiler.xw1b0_D1B)=0 v(xtiler.xw1b0_D2)=0 v(xtiler.xw1b0_D2B)=CACE\{vdd\} v(xtiler.xw1b1_D1)=CACE\{vdd\} v(xtiler.xw1b1_D1B)=0 v(xtiler.xw1b1_D2)=0 v(xtiler.xw1b1_D2B)=CACE\{vdd\} v(xtiler.xw1b2_D1)=CACE\{vdd\} v(xtiler.xw1b2_D1B)=0 v(xtiler.xw1b2_D2)=0 v(xtiler.xw1b2_D2B)=CACE\{vdd\} v(xtiler.xw1b3_D1)=CACE\{vdd\} v(xtiler.xw1b3_D1B)=0 v(xtiler.xw1b3_D2)=0 v(xtiler.xw1b3_D2B)=CACE\{vdd\} v(xtiler.xw1b4_D1)=CACE\{vdd\} v(xtiler.xw1b4_D1B)=0 v(xtiler.xw1b4_D2)=0 v(xtiler.xw1b4_D2B)=CACE\{vdd\} v(xtiler.xw1b5_D1)=CACE\{vdd\} v(xtiler.xw1b5_D1B)=0 v(xtiler.xw1b5_D2)=0 v(xtiler.xw1b5_D2B)=CACE\{vdd\}
.nodeset v(xtilec.xw0b0_D1)=CACE\{vdd\} v(xtilec.xw0b0_D1B)=0 v(xtilec.xw0b0_D2)=0 v(xtilec.xw0b0_D2B)=CACE\{vdd\} v(xtilec.xw0b1_D1)=CACE\{vdd\} v(xtilec.xw0b1_D1B)=0 v(xtilec.xw0b1_D2)=0 v(xtilec.xw0b1_D2B)=CACE\{vdd\} v(xtilec.xw0b2_D1)=CACE\{vdd\} v(xtilec.xw0b2_D1B)=0 v(xtilec.xw0b2_D2)=0 v(xtilec.xw0b2_D2B)=CACE\{vdd\} v(xtilec.xw0b3_D1)=CACE\{vdd\} v(xtilec.xw0b3_D1B)=0 v(xtilec.xw0b3_D2)=0 v(xtilec.xw0b3_D2B)=CACE\{vdd\} v(xtilec.xw0b4_D1)=CACE\{vdd\} v(xtilec.xw0b4_D1B)=0 v(xtilec.xw0b4_D2)=0 v(xtilec.xw0b4_D2B)=CACE\{vdd\} v(xtilec.xw0b5_D1)=CACE\{vdd\} v(xtilec.xw0b5_D1B)=0 v(xtilec.xw0b5_D2)=0 v(xtilec.xw0b5_D2B)=CACE\{vdd\}
.nodeset v(xtilec.xw1b0_D1)=CACE\{vdd\} v(xtilec.xw1b0_D1B)=0 v(xtilec.xw1b0_D2)=0 v(xtilec.xw1b0_D2B)=CACE\{vdd\} v(xtilec.xw1b1_D1)=CACE\{vdd\} v(xtilec.xw1b1_D1B)=0 v(xtilec.xw1b1_D2)=0 v(xtilec.xw1b1_D2B)=CACE\{vdd\} v(xtilec.xw1b2_D1)=CACE\{vdd\} v(xtilec.xw1b2_D1B)=0 v(xtilec.xw1b2_D2)=0 v(xtilec.xw1b2_D2B)=CACE\{vdd\} v(xtilec.xw1b3_D1)=CACE\{vdd\} v(xtilec.xw1b3_D1B)=0 v(xtilec.xw1b3_D2)=0 v(xtilec.xw1b3_D2B)=CACE\{vdd\} v(xtilec.xw1b4_D1)=CACE\{vdd\} v(xtilec.xw1b4_D1B)=0 v(xtilec.xw1b4_D2)=0 v(xtilec.xw1b4_D2B)=CACE\{vdd\} v(xtilec.xw1b5_D1)=CACE\{vdd\} v(xtilec.xw1b5_D1B)=0 v(xtilec.xw1b5_D2)=0 v(xtilec.xw1b5_D2B)=CACE\{vdd\}

* Each footer carries word 0 of its own copy of the extracted tile. Both words store 1,
* the bit lines and both match lines are at VDD, and the word and search lines are low.
* Word 1 has VGND1 at 0 V and touches word 0 only through lines that are held,
* so only word 0's leakage reaches the footer. VFOOTR reads the current that the
* footer in retention sinks.
* optran with a zero step switches off the transient fallback for the operating point.
* Where Newton, gmin and source stepping all fail, the fallback returns wherever its
* transient ended, and the bench would write that as a result.
.control
set num_threads=1
optran 1 1 1 0 1u 0
op
if length(v(vgnda)) eq 1
  let active = v(vgnda)
  let retention = v(vgndr)
  let cutoff = v(vgndc)
  let load = i(vfootr)
  echo footer.vgnd_active = $&active
  echo footer.vgnd_retention = $&retention
  echo footer.vgnd_cutoff = $&cutoff
  echo footer.load_retention = $&load
  echo $&active $&retention $&cutoff $&load > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
