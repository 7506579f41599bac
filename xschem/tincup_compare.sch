v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=ML}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=SL}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=SLB}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=D1}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=D2}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VGND}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MDATA_A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -130 20 -150 {lab=ML}
N 20 -70 20 -50 {lab=NA}
N -20 -100 -40 -100 {lab=D1}
N 20 -100 40 -100 {lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=ML}
C {lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=NA}
C {lab_pin.sym} -40 -100 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 40 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MSEARCH_A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 70 20 50 {lab=NA}
N 20 130 20 150 {lab=VGND}
N -20 100 -40 100 {lab=SLB}
N 20 100 40 100 {lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l12 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 150 0 1 {name=l13 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -40 100 0 0 {name=l14 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 40 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MDATA_B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 -130 320 -150 {lab=ML}
N 320 -70 320 -50 {lab=NB}
N 280 -100 260 -100 {lab=D2}
N 320 -100 340 -100 {lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l16 sig_type=std_logic lab=ML}
C {lab_pin.sym} 320 -50 0 1 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 260 -100 0 0 {name=l18 sig_type=std_logic lab=D2}
C {lab_pin.sym} 340 -100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MSEARCH_B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 70 320 50 {lab=NB}
N 320 130 320 150 {lab=VGND}
N 280 100 260 100 {lab=SL}
N 320 100 340 100 {lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 150 0 1 {name=l21 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 260 100 0 0 {name=l22 sig_type=std_logic lab=SL}
C {lab_pin.sym} 340 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
