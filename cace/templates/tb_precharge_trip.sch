v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VML value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l3 sig_type=std_logic lab=ml}
C {lab_pin.sym} -400 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {tincup_precharge.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -40 0 0 {name=l5 sig_type=std_logic lab=ml}
C {lab_pin.sym} -100 -20 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -40 0 1 {name=l7 sig_type=std_logic lab=miss}
C {lab_pin.sym} 100 20 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 40 0 1 {name=l9 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* PREB is high, so only the sense and the keeper load ML, and VML overrides the keeper.
.control
set num_threads=1
dc vml 0 CACE\{vdd\} 1m
meas dc ml_trip find v(ml) when v(miss)=CACE\{vdd\}/2 cross=1
if length(v(ml)) gt CACE\{vdd\}/1e-3
  if ml_trip gt 0
    echo precharge.sense_trip = $&ml_trip
    echo $&ml_trip > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  end
end
.endc
"}
