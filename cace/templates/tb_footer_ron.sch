v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {isource.sym} -250 0 0 0 {name=IVGND value=100u}
C {lab_pin.sym} -250 -30 0 0 {name=l3 sig_type=std_logic lab=0}
C {lab_pin.sym} -250 30 0 0 {name=l4 sig_type=std_logic lab=vgnd}
C {tincup_footer.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -40 0 0 {name=l5 sig_type=std_logic lab=vgnd}
C {lab_pin.sym} -100 -20 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 20 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 40 0 1 {name=l9 sig_type=std_logic lab=0}
C {code_shown.sym} 500 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* optran with a zero step switches off the transient fallback for the operating point.
* Where Newton, gmin and source stepping all fail, the fallback returns wherever its
* transient ended, and the bench would write that as a result.
.control
set num_threads=1
optran 1 1 1 0 1u 0
op
if length(v(vgnd)) eq 1
  let on_resistance = v(vgnd)/100u
  echo footer.on_resistance = $&on_resistance
  echo $&on_resistance > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
