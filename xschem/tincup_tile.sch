v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/tile_schematic.py: two mirrored words of six bits} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL1_0}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BL1B_0}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=BL2_0}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=BL2B_0}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=BL1_1}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=BL1B_1}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=BL2_1}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=BL2B_1}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=BL1_2}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=BL1B_2}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=BL2_2}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=BL2B_2}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=BL1_3}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=BL1B_3}
C {iopin.sym} -400 20 0 0 {name=p15 lab=BL2_3}
C {iopin.sym} -400 50 0 0 {name=p16 lab=BL2B_3}
C {iopin.sym} -400 80 0 0 {name=p17 lab=BL1_4}
C {iopin.sym} -400 110 0 0 {name=p18 lab=BL1B_4}
C {iopin.sym} -400 140 0 0 {name=p19 lab=BL2_4}
C {iopin.sym} -400 170 0 0 {name=p20 lab=BL2B_4}
C {iopin.sym} -400 200 0 0 {name=p21 lab=BL1_5}
C {iopin.sym} -400 230 0 0 {name=p22 lab=BL1B_5}
C {iopin.sym} -400 260 0 0 {name=p23 lab=BL2_5}
C {iopin.sym} -400 290 0 0 {name=p24 lab=BL2B_5}
C {iopin.sym} -400 320 0 0 {name=p25 lab=SL0}
C {iopin.sym} -400 350 0 0 {name=p26 lab=SL1}
C {iopin.sym} -400 380 0 0 {name=p27 lab=SL2}
C {iopin.sym} -400 410 0 0 {name=p28 lab=SL3}
C {iopin.sym} -400 440 0 0 {name=p29 lab=SL4}
C {iopin.sym} -400 470 0 0 {name=p30 lab=SL5}
C {iopin.sym} -400 500 0 0 {name=p31 lab=SLB0}
C {iopin.sym} -400 530 0 0 {name=p32 lab=SLB1}
C {iopin.sym} -400 560 0 0 {name=p33 lab=SLB2}
C {iopin.sym} -400 590 0 0 {name=p34 lab=SLB3}
C {iopin.sym} -400 620 0 0 {name=p35 lab=SLB4}
C {iopin.sym} -400 650 0 0 {name=p36 lab=SLB5}
C {iopin.sym} -400 680 0 0 {name=p37 lab=WL0}
C {iopin.sym} -400 710 0 0 {name=p38 lab=WL1}
C {iopin.sym} -400 740 0 0 {name=p39 lab=ML0}
C {iopin.sym} -400 770 0 0 {name=p40 lab=ML1}
C {iopin.sym} -400 800 0 0 {name=p41 lab=VGND0}
C {iopin.sym} -400 830 0 0 {name=p42 lab=VGND1}
C {iopin.sym} -400 860 0 0 {name=p43 lab=VDD}
C {iopin.sym} -400 890 0 0 {name=p44 lab=VSS}
C {tincup_bit.sym} 0 0 0 0 {name=xw0b0}
C {lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} -100 -80 0 0 {name=l2 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} -100 -60 0 0 {name=l3 sig_type=std_logic lab=BL2_0}
C {lab_pin.sym} -100 -40 0 0 {name=l4 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} -100 -20 0 0 {name=l5 sig_type=std_logic lab=WL0}
C {lab_pin.sym} -100 0 0 0 {name=l6 sig_type=std_logic lab=SL0}
C {lab_pin.sym} -100 20 0 0 {name=l7 sig_type=std_logic lab=SLB0}
C {lab_pin.sym} 100 -100 0 1 {name=l8 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 100 60 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 80 0 1 {name=l10 sig_type=std_logic lab=VGND0}
C {lab_pin.sym} 100 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 400 0 0 0 {name=xw0b1}
C {lab_pin.sym} 300 -100 0 0 {name=l12 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 300 -80 0 0 {name=l13 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 300 -60 0 0 {name=l14 sig_type=std_logic lab=BL2_1}
C {lab_pin.sym} 300 -40 0 0 {name=l15 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 300 -20 0 0 {name=l16 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 300 0 0 0 {name=l17 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 300 20 0 0 {name=l18 sig_type=std_logic lab=SLB1}
C {lab_pin.sym} 500 -100 0 1 {name=l19 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 500 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 80 0 1 {name=l21 sig_type=std_logic lab=VGND0}
C {lab_pin.sym} 500 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 800 0 0 0 {name=xw0b2}
C {lab_pin.sym} 700 -100 0 0 {name=l23 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 700 -80 0 0 {name=l24 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 700 -60 0 0 {name=l25 sig_type=std_logic lab=BL2_2}
C {lab_pin.sym} 700 -40 0 0 {name=l26 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 700 -20 0 0 {name=l27 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 700 0 0 0 {name=l28 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 700 20 0 0 {name=l29 sig_type=std_logic lab=SLB2}
C {lab_pin.sym} 900 -100 0 1 {name=l30 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 900 60 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 80 0 1 {name=l32 sig_type=std_logic lab=VGND0}
C {lab_pin.sym} 900 100 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 1200 0 0 0 {name=xw0b3}
C {lab_pin.sym} 1100 -100 0 0 {name=l34 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1100 -80 0 0 {name=l35 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1100 -60 0 0 {name=l36 sig_type=std_logic lab=BL2_3}
C {lab_pin.sym} 1100 -40 0 0 {name=l37 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1100 -20 0 0 {name=l38 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1100 0 0 0 {name=l39 sig_type=std_logic lab=SL3}
C {lab_pin.sym} 1100 20 0 0 {name=l40 sig_type=std_logic lab=SLB3}
C {lab_pin.sym} 1300 -100 0 1 {name=l41 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 1300 60 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 80 0 1 {name=l43 sig_type=std_logic lab=VGND0}
C {lab_pin.sym} 1300 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 1600 0 0 0 {name=xw0b4}
C {lab_pin.sym} 1500 -100 0 0 {name=l45 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 1500 -80 0 0 {name=l46 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 1500 -60 0 0 {name=l47 sig_type=std_logic lab=BL2_4}
C {lab_pin.sym} 1500 -40 0 0 {name=l48 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 1500 -20 0 0 {name=l49 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1500 0 0 0 {name=l50 sig_type=std_logic lab=SL4}
C {lab_pin.sym} 1500 20 0 0 {name=l51 sig_type=std_logic lab=SLB4}
C {lab_pin.sym} 1700 -100 0 1 {name=l52 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 1700 60 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 80 0 1 {name=l54 sig_type=std_logic lab=VGND0}
C {lab_pin.sym} 1700 100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 2000 0 0 0 {name=xw0b5}
C {lab_pin.sym} 1900 -100 0 0 {name=l56 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 1900 -80 0 0 {name=l57 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 1900 -60 0 0 {name=l58 sig_type=std_logic lab=BL2_5}
C {lab_pin.sym} 1900 -40 0 0 {name=l59 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 1900 -20 0 0 {name=l60 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1900 0 0 0 {name=l61 sig_type=std_logic lab=SL5}
C {lab_pin.sym} 1900 20 0 0 {name=l62 sig_type=std_logic lab=SLB5}
C {lab_pin.sym} 2100 -100 0 1 {name=l63 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 2100 60 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 80 0 1 {name=l65 sig_type=std_logic lab=VGND0}
C {lab_pin.sym} 2100 100 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 0 400 0 0 {name=xw1b0}
C {lab_pin.sym} -100 300 0 0 {name=l67 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} -100 320 0 0 {name=l68 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} -100 340 0 0 {name=l69 sig_type=std_logic lab=BL2_0}
C {lab_pin.sym} -100 360 0 0 {name=l70 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} -100 380 0 0 {name=l71 sig_type=std_logic lab=WL1}
C {lab_pin.sym} -100 400 0 0 {name=l72 sig_type=std_logic lab=SL0}
C {lab_pin.sym} -100 420 0 0 {name=l73 sig_type=std_logic lab=SLB0}
C {lab_pin.sym} 100 300 0 1 {name=l74 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 100 460 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 480 0 1 {name=l76 sig_type=std_logic lab=VGND1}
C {lab_pin.sym} 100 500 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 400 400 0 0 {name=xw1b1}
C {lab_pin.sym} 300 300 0 0 {name=l78 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 300 320 0 0 {name=l79 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 300 340 0 0 {name=l80 sig_type=std_logic lab=BL2_1}
C {lab_pin.sym} 300 360 0 0 {name=l81 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 300 380 0 0 {name=l82 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 300 400 0 0 {name=l83 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 300 420 0 0 {name=l84 sig_type=std_logic lab=SLB1}
C {lab_pin.sym} 500 300 0 1 {name=l85 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 500 460 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 480 0 1 {name=l87 sig_type=std_logic lab=VGND1}
C {lab_pin.sym} 500 500 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 800 400 0 0 {name=xw1b2}
C {lab_pin.sym} 700 300 0 0 {name=l89 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 700 320 0 0 {name=l90 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 700 340 0 0 {name=l91 sig_type=std_logic lab=BL2_2}
C {lab_pin.sym} 700 360 0 0 {name=l92 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 700 380 0 0 {name=l93 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 700 400 0 0 {name=l94 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 700 420 0 0 {name=l95 sig_type=std_logic lab=SLB2}
C {lab_pin.sym} 900 300 0 1 {name=l96 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 900 460 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 480 0 1 {name=l98 sig_type=std_logic lab=VGND1}
C {lab_pin.sym} 900 500 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 1200 400 0 0 {name=xw1b3}
C {lab_pin.sym} 1100 300 0 0 {name=l100 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1100 320 0 0 {name=l101 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1100 340 0 0 {name=l102 sig_type=std_logic lab=BL2_3}
C {lab_pin.sym} 1100 360 0 0 {name=l103 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1100 380 0 0 {name=l104 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1100 400 0 0 {name=l105 sig_type=std_logic lab=SL3}
C {lab_pin.sym} 1100 420 0 0 {name=l106 sig_type=std_logic lab=SLB3}
C {lab_pin.sym} 1300 300 0 1 {name=l107 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 1300 460 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 480 0 1 {name=l109 sig_type=std_logic lab=VGND1}
C {lab_pin.sym} 1300 500 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 1600 400 0 0 {name=xw1b4}
C {lab_pin.sym} 1500 300 0 0 {name=l111 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 1500 320 0 0 {name=l112 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 1500 340 0 0 {name=l113 sig_type=std_logic lab=BL2_4}
C {lab_pin.sym} 1500 360 0 0 {name=l114 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 1500 380 0 0 {name=l115 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1500 400 0 0 {name=l116 sig_type=std_logic lab=SL4}
C {lab_pin.sym} 1500 420 0 0 {name=l117 sig_type=std_logic lab=SLB4}
C {lab_pin.sym} 1700 300 0 1 {name=l118 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 1700 460 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 480 0 1 {name=l120 sig_type=std_logic lab=VGND1}
C {lab_pin.sym} 1700 500 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 2000 400 0 0 {name=xw1b5}
C {lab_pin.sym} 1900 300 0 0 {name=l122 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 1900 320 0 0 {name=l123 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 1900 340 0 0 {name=l124 sig_type=std_logic lab=BL2_5}
C {lab_pin.sym} 1900 360 0 0 {name=l125 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 1900 380 0 0 {name=l126 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1900 400 0 0 {name=l127 sig_type=std_logic lab=SL5}
C {lab_pin.sym} 1900 420 0 0 {name=l128 sig_type=std_logic lab=SLB5}
C {lab_pin.sym} 2100 300 0 1 {name=l129 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 2100 460 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 480 0 1 {name=l131 sig_type=std_logic lab=VGND1}
C {lab_pin.sym} 2100 500 0 1 {name=l132 sig_type=std_logic lab=VSS}
