v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_ML lab=ML}
C {ipin.sym} -400 30 0 0 {name=p_PREB lab=PREB}
C {opin.sym} -400 60 0 0 {name=p_MISS lab=MISS}
C {iopin.sym} -400 90 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p_VSS lab=VSS}
C {res.sym} 0 0 0 0 {name=R1 value=RESISTANCE footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ML}
C {res.sym} 200 0 0 0 {name=R2 value=1meg footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {res.sym} 400 0 0 0 {name=R3 value=1T footprint=1206 device=resistor m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
