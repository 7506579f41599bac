v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -500 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -500 200 0 0 {name=VWL value="PWL(0 0 0.5n 0 0.55n CACE\{vdd\})" savecurrent=false}
C {lab_pin.sym} -500 170 0 0 {name=l3 sig_type=std_logic lab=wl}
C {lab_pin.sym} -500 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {tincup_bit.sym} 0 0 0 0 {name=xzero}
C {lab_pin.sym} -100 -100 0 0 {name=l5 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -60 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -40 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l9 sig_type=std_logic lab=wl}
C {lab_pin.sym} -100 0 0 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 1 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 100 0 1 {name=l15 sig_type=std_logic lab=0}
C {tincup_bit.sym} 0 300 0 0 {name=xone}
C {lab_pin.sym} -100 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 220 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 240 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 260 0 0 {name=l19 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 280 0 0 {name=l20 sig_type=std_logic lab=wl}
C {lab_pin.sym} -100 300 0 0 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 320 0 0 {name=l22 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 200 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 360 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 380 0 1 {name=l25 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 400 0 1 {name=l26 sig_type=std_logic lab=0}
C {code_shown.sym} 500 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.ic v(xzero.D1)=CACE\{vdd\} v(xzero.D1B)=0 v(xzero.D2)=CACE\{vdd\} v(xzero.D2B)=0
.ic v(xone.D1)=0 v(xone.D1B)=CACE\{vdd\} v(xone.D2)=0 v(xone.D2B)=CACE\{vdd\}

* Both halves of xzero are written 0 over 1 and both of xone 1 over 0 in the same
* word-line pulse. The later crossing of the two halves is kept, and a half that
* never flips is given the length of the window.
.control
set num_threads=1
tran 2p 3n
meas tran wl_mid when v(wl)=CACE\{vdd\}/2 rise=1
meas tran zero_first when v(xzero.d1)=v(xzero.d1b) cross=1
meas tran zero_second when v(xzero.d2)=v(xzero.d2b) cross=1
meas tran one_first when v(xone.d1)=v(xone.d1b) cross=1
meas tran one_second when v(xone.d2)=v(xone.d2b) cross=1
if time[length(time) - 1] gt 2.999n
  let zero = 3n - wl_mid
  let one = zero
  if zero_first gt 0
    if zero_second gt 0
      let zero = max(zero_first, zero_second) - wl_mid
    end
  end
  if one_first gt 0
    if one_second gt 0
      let one = max(one_first, one_second) - wl_mid
    end
  end
  echo bit.write_time_zero = $&zero
  echo bit.write_time_one = $&one
  echo $&zero $&one > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
