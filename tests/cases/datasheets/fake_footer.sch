v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_VGND lab=VGND}
C {ipin.sym} -400 30 0 0 {name=p_ACT lab=ACT}
C {ipin.sym} -400 60 0 0 {name=p_RET lab=RET}
C {iopin.sym} -400 90 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p_VSS lab=VSS}
C {bsource.sym} 0 0 0 0 {name=BFOOTER VAR=I FUNC="v(VGND, VSS)*(v(ACT)/(v(VDD)*RON) + v(RET)/(v(VDD)*RRET) + 1/ROFF)" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {bsource.sym} 200 0 0 0 {name=BHOLD VAR=V FUNC="SPARE" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=spare}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
