v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL1}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=BL1B}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=BL2}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=BL2B}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=WL}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=SL}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=SLB}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=ML}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VGND}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
C {tincup_store.sym} 0 -200 0 0 {name=xstore1}
N -100 -260 -140 -260 {lab=BL1}
C {lab_pin.sym} -140 -260 0 0 {name=l12 sig_type=std_logic lab=BL1}
N -100 -240 -140 -240 {lab=BL1B}
C {lab_pin.sym} -140 -240 0 0 {name=l13 sig_type=std_logic lab=BL1B}
N -100 -220 -140 -220 {lab=WL}
C {lab_pin.sym} -140 -220 0 0 {name=l14 sig_type=std_logic lab=WL}
N 100 -260 140 -260 {lab=D1}
C {lab_pin.sym} 140 -260 0 1 {name=l15 sig_type=std_logic lab=D1}
N 100 -240 140 -240 {lab=D1B}
C {lab_pin.sym} 140 -240 0 1 {name=l16 sig_type=std_logic lab=D1B}
N -100 -180 -140 -180 {lab=VDD}
C {lab_pin.sym} -140 -180 0 0 {name=l17 sig_type=std_logic lab=VDD}
N -100 -160 -140 -160 {lab=VGND}
C {lab_pin.sym} -140 -160 0 0 {name=l18 sig_type=std_logic lab=VGND}
N -100 -140 -140 -140 {lab=VSS}
C {lab_pin.sym} -140 -140 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {tincup_store.sym} 0 100 0 0 {name=xstore2}
N -100 40 -140 40 {lab=BL2}
C {lab_pin.sym} -140 40 0 0 {name=l20 sig_type=std_logic lab=BL2}
N -100 60 -140 60 {lab=BL2B}
C {lab_pin.sym} -140 60 0 0 {name=l21 sig_type=std_logic lab=BL2B}
N -100 80 -140 80 {lab=WL}
C {lab_pin.sym} -140 80 0 0 {name=l22 sig_type=std_logic lab=WL}
N 100 40 140 40 {lab=D2}
C {lab_pin.sym} 140 40 0 1 {name=l23 sig_type=std_logic lab=D2}
N 100 60 140 60 {lab=D2B}
C {lab_pin.sym} 140 60 0 1 {name=l24 sig_type=std_logic lab=D2B}
N -100 120 -140 120 {lab=VDD}
C {lab_pin.sym} -140 120 0 0 {name=l25 sig_type=std_logic lab=VDD}
N -100 140 -140 140 {lab=VGND}
C {lab_pin.sym} -140 140 0 0 {name=l26 sig_type=std_logic lab=VGND}
N -100 160 -140 160 {lab=VSS}
C {lab_pin.sym} -140 160 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {tincup_compare.sym} 400 -50 0 0 {name=xcompare}
N 500 -110 540 -110 {lab=ML}
C {lab_pin.sym} 540 -110 0 1 {name=l28 sig_type=std_logic lab=ML}
N 300 -110 260 -110 {lab=SL}
C {lab_pin.sym} 260 -110 0 0 {name=l29 sig_type=std_logic lab=SL}
N 300 -90 260 -90 {lab=SLB}
C {lab_pin.sym} 260 -90 0 0 {name=l30 sig_type=std_logic lab=SLB}
N 300 -70 260 -70 {lab=D1}
C {lab_pin.sym} 260 -70 0 0 {name=l31 sig_type=std_logic lab=D1}
N 300 -50 260 -50 {lab=D2}
C {lab_pin.sym} 260 -50 0 0 {name=l32 sig_type=std_logic lab=D2}
N 500 -10 540 -10 {lab=VGND}
C {lab_pin.sym} 540 -10 0 1 {name=l33 sig_type=std_logic lab=VGND}
N 500 10 540 10 {lab=VSS}
C {lab_pin.sym} 540 10 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {res.sym} 700 -200 0 0 {name=R1 value=100k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -170 0 0 {name=l36 sig_type=std_logic lab=LOADED}
C {capa.sym} 900 -200 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -230 0 0 {name=l37 sig_type=std_logic lab=LOADED}
C {lab_pin.sym} 900 -170 0 0 {name=l38 sig_type=std_logic lab=VSS}
