v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VPREB value="PWL(0 CACE\{vdd\} 0.2n CACE\{vdd\} 0.25n 0)" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l3 sig_type=std_logic lab=preb}
C {lab_pin.sym} -400 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {capa.sym} -200 200 0 0 {name=CML m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 170 0 0 {name=l5 sig_type=std_logic lab=ml}
C {lab_pin.sym} -200 230 0 0 {name=l6 sig_type=std_logic lab=0}
C {tincup_precharge.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -40 0 0 {name=l7 sig_type=std_logic lab=ml}
C {lab_pin.sym} -100 -20 0 0 {name=l8 sig_type=std_logic lab=preb}
C {lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=miss}
C {lab_pin.sym} 100 20 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 40 0 1 {name=l11 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.ic v(ml)=0 v(miss)=CACE\{vdd\}

* ML starts at 0 V, as after a miss. A line that never reaches 90% of VDD is
* given the length of the window.
.control
set num_threads=1
tran 5p 3n
meas tran preb_mid when v(preb)=CACE\{vdd\}/2 fall=1
meas tran ml_high when v(ml)=0.9*CACE\{vdd\} rise=1
if time[length(time) - 1] gt 2.999n
  let precharge_time = 3n - preb_mid
  if ml_high gt 0
    let precharge_time = ml_high - preb_mid
  end
  echo precharge.time = $&precharge_time
  echo $&precharge_time > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
