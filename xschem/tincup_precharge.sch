v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=ML}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=PREB}
C {opin.sym} -300 -140 0 0 {name=p3 lab=MISS}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPRECHARGE
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=ML}
N -20 -100 -40 -100 {lab=PREB}
N 20 -100 40 -100 {lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l7 sig_type=std_logic lab=ML}
C {lab_pin.sym} -40 -100 0 0 {name=l8 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 40 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MKEEPER
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -130 220 -150 {lab=VDD}
N 220 -70 220 -50 {lab=ML}
N 180 -100 160 -100 {lab=MISS}
N 220 -100 240 -100 {lab=VDD}
C {lab_pin.sym} 220 -150 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -50 0 1 {name=l11 sig_type=std_logic lab=ML}
C {lab_pin.sym} 160 -100 0 0 {name=l12 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 240 -100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MSENSE_P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -130 420 -150 {lab=VDD}
N 420 -70 420 -50 {lab=MISS}
N 380 -100 360 -100 {lab=ML}
N 420 -100 440 -100 {lab=VDD}
C {lab_pin.sym} 420 -150 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -50 0 1 {name=l15 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 360 -100 0 0 {name=l16 sig_type=std_logic lab=ML}
C {lab_pin.sym} 440 -100 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MSENSE_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 70 420 50 {lab=MISS}
N 420 130 420 150 {lab=VSS}
N 380 100 360 100 {lab=ML}
N 420 100 440 100 {lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l18 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 420 150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 100 0 0 {name=l20 sig_type=std_logic lab=ML}
C {lab_pin.sym} 440 100 0 1 {name=l21 sig_type=std_logic lab=VSS}
