v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=EVAL}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=SK}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=SM}
C {opin.sym} -400 -110 0 0 {name=p4 lab=SL}
C {opin.sym} -400 -80 0 0 {name=p5 lab=SLB}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MKEY_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -230 20 -250 {lab=SKB}
C {lab_pin.sym} 20 -250 0 1 {name=l1 sig_type=std_logic lab=SKB}
N 20 -170 20 -150 {lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -20 -200 -40 -200 {lab=SK}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=SK}
N 20 -200 40 -200 {lab=VSS}
C {lab_pin.sym} 40 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MKEY_P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -230 220 -250 {lab=VDD}
C {lab_pin.sym} 220 -250 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 220 -170 220 -150 {lab=SKB}
C {lab_pin.sym} 220 -150 0 1 {name=l6 sig_type=std_logic lab=SKB}
N 180 -200 160 -200 {lab=SK}
C {lab_pin.sym} 160 -200 0 0 {name=l7 sig_type=std_logic lab=SK}
N 220 -200 240 -200 {lab=VDD}
C {lab_pin.sym} 240 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MMASK_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -230 420 -250 {lab=SMB}
C {lab_pin.sym} 420 -250 0 1 {name=l9 sig_type=std_logic lab=SMB}
N 420 -170 420 -150 {lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 380 -200 360 -200 {lab=SM}
C {lab_pin.sym} 360 -200 0 0 {name=l11 sig_type=std_logic lab=SM}
N 420 -200 440 -200 {lab=VSS}
C {lab_pin.sym} 440 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MMASK_P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -230 620 -250 {lab=VDD}
C {lab_pin.sym} 620 -250 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 620 -170 620 -150 {lab=SMB}
C {lab_pin.sym} 620 -150 0 1 {name=l14 sig_type=std_logic lab=SMB}
N 580 -200 560 -200 {lab=SM}
C {lab_pin.sym} 560 -200 0 0 {name=l15 sig_type=std_logic lab=SM}
N 620 -200 640 -200 {lab=VDD}
C {lab_pin.sym} 640 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTRUE_N1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=TRUEB}
C {lab_pin.sym} 20 -50 0 1 {name=l17 sig_type=std_logic lab=TRUEB}
N 20 30 20 50 {lab=TRUE1}
C {lab_pin.sym} 20 50 0 1 {name=l18 sig_type=std_logic lab=TRUE1}
N -20 0 -40 0 {lab=SK}
C {lab_pin.sym} -40 0 0 0 {name=l19 sig_type=std_logic lab=SK}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MTRUE_N2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -30 220 -50 {lab=TRUE1}
C {lab_pin.sym} 220 -50 0 1 {name=l21 sig_type=std_logic lab=TRUE1}
N 220 30 220 50 {lab=TRUE2}
C {lab_pin.sym} 220 50 0 1 {name=l22 sig_type=std_logic lab=TRUE2}
N 180 0 160 0 {lab=SMB}
C {lab_pin.sym} 160 0 0 0 {name=l23 sig_type=std_logic lab=SMB}
N 220 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MTRUE_N3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -30 420 -50 {lab=TRUE2}
C {lab_pin.sym} 420 -50 0 1 {name=l25 sig_type=std_logic lab=TRUE2}
N 420 30 420 50 {lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 380 0 360 0 {lab=EVAL}
C {lab_pin.sym} 360 0 0 0 {name=l27 sig_type=std_logic lab=EVAL}
N 420 0 440 0 {lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MTRUE_P1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -30 620 -50 {lab=VDD}
C {lab_pin.sym} 620 -50 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 620 30 620 50 {lab=TRUEB}
C {lab_pin.sym} 620 50 0 1 {name=l30 sig_type=std_logic lab=TRUEB}
N 580 0 560 0 {lab=EVAL}
C {lab_pin.sym} 560 0 0 0 {name=l31 sig_type=std_logic lab=EVAL}
N 620 0 640 0 {lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MTRUE_P2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 170 20 150 {lab=VDD}
C {lab_pin.sym} 20 150 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 20 230 20 250 {lab=TRUEB}
C {lab_pin.sym} 20 250 0 1 {name=l34 sig_type=std_logic lab=TRUEB}
N -20 200 -40 200 {lab=SK}
C {lab_pin.sym} -40 200 0 0 {name=l35 sig_type=std_logic lab=SK}
N 20 200 40 200 {lab=VDD}
C {lab_pin.sym} 40 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MTRUE_P3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 170 220 150 {lab=VDD}
C {lab_pin.sym} 220 150 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 220 230 220 250 {lab=TRUEB}
C {lab_pin.sym} 220 250 0 1 {name=l38 sig_type=std_logic lab=TRUEB}
N 180 200 160 200 {lab=SMB}
C {lab_pin.sym} 160 200 0 0 {name=l39 sig_type=std_logic lab=SMB}
N 220 200 240 200 {lab=VDD}
C {lab_pin.sym} 240 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MCOMP_N1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 170 420 150 {lab=COMPB}
C {lab_pin.sym} 420 150 0 1 {name=l41 sig_type=std_logic lab=COMPB}
N 420 230 420 250 {lab=COMP1}
C {lab_pin.sym} 420 250 0 1 {name=l42 sig_type=std_logic lab=COMP1}
N 380 200 360 200 {lab=SMB}
C {lab_pin.sym} 360 200 0 0 {name=l43 sig_type=std_logic lab=SMB}
N 420 200 440 200 {lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MCOMP_N2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 170 620 150 {lab=COMP1}
C {lab_pin.sym} 620 150 0 1 {name=l45 sig_type=std_logic lab=COMP1}
N 620 230 620 250 {lab=COMP2}
C {lab_pin.sym} 620 250 0 1 {name=l46 sig_type=std_logic lab=COMP2}
N 580 200 560 200 {lab=SKB}
C {lab_pin.sym} 560 200 0 0 {name=l47 sig_type=std_logic lab=SKB}
N 620 200 640 200 {lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MCOMP_N3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 370 20 350 {lab=COMP2}
C {lab_pin.sym} 20 350 0 1 {name=l49 sig_type=std_logic lab=COMP2}
N 20 430 20 450 {lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l50 sig_type=std_logic lab=VSS}
N -20 400 -40 400 {lab=EVAL}
C {lab_pin.sym} -40 400 0 0 {name=l51 sig_type=std_logic lab=EVAL}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MCOMP_P1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 370 220 350 {lab=VDD}
C {lab_pin.sym} 220 350 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 220 430 220 450 {lab=COMPB}
C {lab_pin.sym} 220 450 0 1 {name=l54 sig_type=std_logic lab=COMPB}
N 180 400 160 400 {lab=EVAL}
C {lab_pin.sym} 160 400 0 0 {name=l55 sig_type=std_logic lab=EVAL}
N 220 400 240 400 {lab=VDD}
C {lab_pin.sym} 240 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MCOMP_P2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 370 420 350 {lab=VDD}
C {lab_pin.sym} 420 350 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 420 430 420 450 {lab=COMPB}
C {lab_pin.sym} 420 450 0 1 {name=l58 sig_type=std_logic lab=COMPB}
N 380 400 360 400 {lab=SKB}
C {lab_pin.sym} 360 400 0 0 {name=l59 sig_type=std_logic lab=SKB}
N 420 400 440 400 {lab=VDD}
C {lab_pin.sym} 440 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MCOMP_P3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 370 620 350 {lab=VDD}
C {lab_pin.sym} 620 350 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 620 430 620 450 {lab=COMPB}
C {lab_pin.sym} 620 450 0 1 {name=l62 sig_type=std_logic lab=COMPB}
N 580 400 560 400 {lab=SMB}
C {lab_pin.sym} 560 400 0 0 {name=l63 sig_type=std_logic lab=SMB}
N 620 400 640 400 {lab=VDD}
C {lab_pin.sym} 640 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSL_N1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 570 20 550 {lab=SL}
C {lab_pin.sym} 20 550 0 1 {name=l65 sig_type=std_logic lab=SL}
N 20 630 20 650 {lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l66 sig_type=std_logic lab=VSS}
N -20 600 -40 600 {lab=TRUEB}
C {lab_pin.sym} -40 600 0 0 {name=l67 sig_type=std_logic lab=TRUEB}
N 20 600 40 600 {lab=VSS}
C {lab_pin.sym} 40 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MSL_N2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 570 220 550 {lab=SL}
C {lab_pin.sym} 220 550 0 1 {name=l69 sig_type=std_logic lab=SL}
N 220 630 220 650 {lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 180 600 160 600 {lab=TRUEB}
C {lab_pin.sym} 160 600 0 0 {name=l71 sig_type=std_logic lab=TRUEB}
N 220 600 240 600 {lab=VSS}
C {lab_pin.sym} 240 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MSL_P1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 570 420 550 {lab=VDD}
C {lab_pin.sym} 420 550 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 420 630 420 650 {lab=SL}
C {lab_pin.sym} 420 650 0 1 {name=l74 sig_type=std_logic lab=SL}
N 380 600 360 600 {lab=TRUEB}
C {lab_pin.sym} 360 600 0 0 {name=l75 sig_type=std_logic lab=TRUEB}
N 420 600 440 600 {lab=VDD}
C {lab_pin.sym} 440 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MSL_P2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 570 620 550 {lab=VDD}
C {lab_pin.sym} 620 550 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 620 630 620 650 {lab=SL}
C {lab_pin.sym} 620 650 0 1 {name=l78 sig_type=std_logic lab=SL}
N 580 600 560 600 {lab=TRUEB}
C {lab_pin.sym} 560 600 0 0 {name=l79 sig_type=std_logic lab=TRUEB}
N 620 600 640 600 {lab=VDD}
C {lab_pin.sym} 640 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSLB_N1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 770 20 750 {lab=SLB}
C {lab_pin.sym} 20 750 0 1 {name=l81 sig_type=std_logic lab=SLB}
N 20 830 20 850 {lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l82 sig_type=std_logic lab=VSS}
N -20 800 -40 800 {lab=COMPB}
C {lab_pin.sym} -40 800 0 0 {name=l83 sig_type=std_logic lab=COMPB}
N 20 800 40 800 {lab=VSS}
C {lab_pin.sym} 40 800 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MSLB_N2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 770 220 750 {lab=SLB}
C {lab_pin.sym} 220 750 0 1 {name=l85 sig_type=std_logic lab=SLB}
N 220 830 220 850 {lab=VSS}
C {lab_pin.sym} 220 850 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 180 800 160 800 {lab=COMPB}
C {lab_pin.sym} 160 800 0 0 {name=l87 sig_type=std_logic lab=COMPB}
N 220 800 240 800 {lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MSLB_P1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 770 420 750 {lab=VDD}
C {lab_pin.sym} 420 750 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 420 830 420 850 {lab=SLB}
C {lab_pin.sym} 420 850 0 1 {name=l90 sig_type=std_logic lab=SLB}
N 380 800 360 800 {lab=COMPB}
C {lab_pin.sym} 360 800 0 0 {name=l91 sig_type=std_logic lab=COMPB}
N 420 800 440 800 {lab=VDD}
C {lab_pin.sym} 440 800 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MSLB_P2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 770 620 750 {lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 620 830 620 850 {lab=SLB}
C {lab_pin.sym} 620 850 0 1 {name=l94 sig_type=std_logic lab=SLB}
N 580 800 560 800 {lab=COMPB}
C {lab_pin.sym} 560 800 0 0 {name=l95 sig_type=std_logic lab=COMPB}
N 620 800 640 800 {lab=VDD}
C {lab_pin.sym} 640 800 0 1 {name=l96 sig_type=std_logic lab=VDD}
