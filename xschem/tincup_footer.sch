v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -200 0 0 {name=p1 lab=VGND}
C {ipin.sym} -1100 -170 0 0 {name=p2 lab=ACT}
C {ipin.sym} -1100 -140 0 0 {name=p3 lab=RET}
C {iopin.sym} -1100 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1100 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -100 0 0 {name=MMAIN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -780 -130 -780 -150 {lab=VGND}
N -780 -70 -780 -50 {lab=VSS}
N -820 -100 -840 -100 {lab=ACT}
N -780 -100 -760 -100 {lab=VSS}
C {lab_pin.sym} -780 -150 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -780 -50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -840 -100 0 0 {name=l8 sig_type=std_logic lab=ACT}
C {lab_pin.sym} -760 -100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=MMAIN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -580 -130 -580 -150 {lab=VGND}
N -580 -70 -580 -50 {lab=VSS}
N -620 -100 -640 -100 {lab=ACT}
N -580 -100 -560 -100 {lab=VSS}
C {lab_pin.sym} -580 -150 0 1 {name=l10 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -580 -50 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -640 -100 0 0 {name=l12 sig_type=std_logic lab=ACT}
C {lab_pin.sym} -560 -100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MMAIN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -380 -130 -380 -150 {lab=VGND}
N -380 -70 -380 -50 {lab=VSS}
N -420 -100 -440 -100 {lab=ACT}
N -380 -100 -360 -100 {lab=VSS}
C {lab_pin.sym} -380 -150 0 1 {name=l14 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -380 -50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -100 0 0 {name=l16 sig_type=std_logic lab=ACT}
C {lab_pin.sym} -360 -100 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MMAIN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -130 -180 -150 {lab=VGND}
N -180 -70 -180 -50 {lab=VSS}
N -220 -100 -240 -100 {lab=ACT}
N -180 -100 -160 -100 {lab=VSS}
C {lab_pin.sym} -180 -150 0 1 {name=l18 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -180 -50 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 -100 0 0 {name=l20 sig_type=std_logic lab=ACT}
C {lab_pin.sym} -160 -100 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MDIODE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -130 220 -150 {lab=VGND}
N 220 -70 220 -50 {lab=INNER}
N 180 -100 160 -100 {lab=VGND}
N 220 -100 240 -100 {lab=VSS}
C {lab_pin.sym} 220 -150 0 1 {name=l22 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 -50 0 1 {name=l23 sig_type=std_logic lab=INNER}
C {lab_pin.sym} 160 -100 0 0 {name=l24 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 240 -100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MRETAIN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 70 220 50 {lab=INNER}
N 220 130 220 150 {lab=VSS}
N 180 100 160 100 {lab=RET}
N 220 100 240 100 {lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l26 sig_type=std_logic lab=INNER}
C {lab_pin.sym} 220 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 100 0 0 {name=l28 sig_type=std_logic lab=RET}
C {lab_pin.sym} 240 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
