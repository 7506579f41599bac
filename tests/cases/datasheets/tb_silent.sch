v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="1.2" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {tincup_store.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -60 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -40 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l5 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} 100 -40 0 1 {name=l7 sig_type=std_logic lab=db}
C {lab_pin.sym} -100 20 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 40 0 0 {name=l9 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 60 0 0 {name=l10 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_tt
.include CACE\{DUT_path\}

.control
op
echo case.value = CACE\{value\}
.endc
"}
