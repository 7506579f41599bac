v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_EVAL lab=EVAL}
C {ipin.sym} -400 30 0 0 {name=p_SK lab=SK}
C {ipin.sym} -400 60 0 0 {name=p_SM lab=SM}
C {opin.sym} -400 90 0 0 {name=p_SL lab=SL}
C {opin.sym} -400 120 0 0 {name=p_SLB lab=SLB}
C {iopin.sym} -400 150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p_VSS lab=VSS}
C {bsource.sym} 0 0 0 0 {name=BSL VAR=V FUNC="v(VDD)*(v(EVAL)*v(SK)*(v(VDD) - v(SM))/v(VDD)**3 + OFFSET)" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=SL}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {bsource.sym} 200 0 0 0 {name=BSLB VAR=V FUNC="v(EVAL)*(v(VDD) - v(SK))*(v(VDD) - v(SM))/v(VDD)**2" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {res.sym} 400 0 0 0 {name=R1 value=1G footprint=1206 device=resistor m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
