v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/ringtile_schematic.py: one word of two bits, with a tap column and a guard ring in the layout} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL1_0}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BL1B_0}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=BL2_0}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=BL2B_0}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=BL1_1}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=BL1B_1}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=BL2_1}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=BL2B_1}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=SL0}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=SL1}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=SLB0}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=SLB1}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=WL}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=ML}
C {iopin.sym} -400 20 0 0 {name=p15 lab=VGND}
C {iopin.sym} -400 50 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p17 lab=VSS}
C {tincup_bit.sym} 0 0 0 0 {name=xb0}
C {lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} -100 -80 0 0 {name=l2 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} -100 -60 0 0 {name=l3 sig_type=std_logic lab=BL2_0}
C {lab_pin.sym} -100 -40 0 0 {name=l4 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} -100 -20 0 0 {name=l5 sig_type=std_logic lab=WL}
C {lab_pin.sym} -100 0 0 0 {name=l6 sig_type=std_logic lab=SL0}
C {lab_pin.sym} -100 20 0 0 {name=l7 sig_type=std_logic lab=SLB0}
C {lab_pin.sym} 100 -100 0 1 {name=l8 sig_type=std_logic lab=ML}
C {lab_pin.sym} 100 60 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 80 0 1 {name=l10 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 100 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {tincup_bit.sym} 400 0 0 0 {name=xb1}
C {lab_pin.sym} 300 -100 0 0 {name=l12 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 300 -80 0 0 {name=l13 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 300 -60 0 0 {name=l14 sig_type=std_logic lab=BL2_1}
C {lab_pin.sym} 300 -40 0 0 {name=l15 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 300 -20 0 0 {name=l16 sig_type=std_logic lab=WL}
C {lab_pin.sym} 300 0 0 0 {name=l17 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 300 20 0 0 {name=l18 sig_type=std_logic lab=SLB1}
C {lab_pin.sym} 500 -100 0 1 {name=l19 sig_type=std_logic lab=ML}
C {lab_pin.sym} 500 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 80 0 1 {name=l21 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
