v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=D}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=DB}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VGND}
C {iopin.sym} -300 10 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MACCESS_D
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=BL}
N 20 30 20 50 {lab=D}
N -20 0 -40 0 {lab=WL}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=WL}
C {lab_pin.sym} 40 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MUP_D
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -190 220 -210 {lab=VDD}
N 220 -130 220 -110 {lab=D}
N 180 -160 160 -160 {lab=DB}
N 220 -160 240 -160 {lab=VDD}
C {lab_pin.sym} 220 -210 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -110 0 1 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 160 -160 0 0 {name=l15 sig_type=std_logic lab=DB}
C {lab_pin.sym} 240 -160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MDOWN_D
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -30 220 -50 {lab=D}
N 220 30 220 50 {lab=VGND}
N 180 0 160 0 {lab=DB}
N 220 0 240 0 {lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 50 0 1 {name=l18 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 160 0 0 0 {name=l19 sig_type=std_logic lab=DB}
C {lab_pin.sym} 240 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 1 {name=MUP_DB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 -190 480 -210 {lab=VDD}
N 480 -130 480 -110 {lab=DB}
N 520 -160 540 -160 {lab=D}
N 480 -160 460 -160 {lab=VDD}
C {lab_pin.sym} 480 -210 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -110 0 0 {name=l22 sig_type=std_logic lab=DB}
C {lab_pin.sym} 540 -160 0 1 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 460 -160 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 1 {name=MDOWN_DB
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -30 480 -50 {lab=DB}
N 480 30 480 50 {lab=VGND}
N 520 0 540 0 {lab=D}
N 480 0 460 0 {lab=VSS}
C {lab_pin.sym} 480 -50 0 0 {name=l25 sig_type=std_logic lab=DB}
C {lab_pin.sym} 480 50 0 0 {name=l26 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 540 0 0 1 {name=l27 sig_type=std_logic lab=D}
C {lab_pin.sym} 460 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=MACCESS_DB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 -30 680 -50 {lab=DB}
N 680 30 680 50 {lab=BLB}
N 720 0 740 0 {lab=WL}
N 680 0 660 0 {lab=VSS}
C {lab_pin.sym} 680 -50 0 0 {name=l29 sig_type=std_logic lab=DB}
C {lab_pin.sym} 680 50 0 0 {name=l30 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 740 0 0 1 {name=l31 sig_type=std_logic lab=WL}
C {lab_pin.sym} 660 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
