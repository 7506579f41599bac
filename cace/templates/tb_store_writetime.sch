v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VWL value="PWL(0 0 0.5n 0 0.55n CACE\{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l3 sig_type=std_logic lab=wl}
C {lab_pin.sym} -400 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {tincup_store.sym} 0 0 0 0 {name=xzero}
C {lab_pin.sym} -100 -60 0 0 {name=l5 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -40 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l7 sig_type=std_logic lab=wl}
C {lab_pin.sym} 100 -60 0 1 {name=l8 sig_type=std_logic lab=zero_d}
C {lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=zero_db}
C {lab_pin.sym} -100 20 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 40 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 60 0 0 {name=l12 sig_type=std_logic lab=0}
C {tincup_store.sym} 0 200 0 0 {name=xone}
C {lab_pin.sym} -100 140 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 160 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 180 0 0 {name=l15 sig_type=std_logic lab=wl}
C {lab_pin.sym} 100 140 0 1 {name=l16 sig_type=std_logic lab=one_d}
C {lab_pin.sym} 100 160 0 1 {name=l17 sig_type=std_logic lab=one_db}
C {lab_pin.sym} -100 220 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 240 0 0 {name=l19 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 260 0 0 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} 500 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.ic v(zero_d)=CACE\{vdd\} v(zero_db)=0 v(one_d)=0 v(one_db)=CACE\{vdd\}

* xzero is written 0 over 1 and xone 1 over 0 in the same word-line pulse.
* A half that never flips is given the length of the window.
.control
set num_threads=1
tran 2p 3n
meas tran wl_mid when v(wl)=CACE\{vdd\}/2 rise=1
meas tran t_zero when v(zero_d)=v(zero_db) cross=1
meas tran t_one when v(one_d)=v(one_db) cross=1
if time[length(time) - 1] gt 2.999n
  let zero = 3n - wl_mid
  let one = zero
  if t_zero gt 0
    let zero = t_zero - wl_mid
  end
  if t_one gt 0
    let one = t_one - wl_mid
  end
  echo store.write_time_zero = $&zero
  echo store.write_time_one = $&one
  echo $&zero $&one > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
