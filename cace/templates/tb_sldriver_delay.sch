v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VEVAL value="PWL(0 0 0.5n 0 0.55n CACE\{vdd\} 2.5n CACE\{vdd\} 2.55n 0)" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l3 sig_type=std_logic lab=eval}
C {lab_pin.sym} -400 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 0 0 0 {name=xone}
C {lab_pin.sym} -100 -60 0 0 {name=l5 sig_type=std_logic lab=eval}
C {lab_pin.sym} -100 -40 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l8 sig_type=std_logic lab=sl_one}
C {lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=slb_one}
C {lab_pin.sym} 100 40 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 0 1 {name=l11 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 300 0 0 {name=xzero}
C {lab_pin.sym} -100 240 0 0 {name=l12 sig_type=std_logic lab=eval}
C {lab_pin.sym} -100 260 0 0 {name=l13 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 280 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 240 0 1 {name=l15 sig_type=std_logic lab=sl_zero}
C {lab_pin.sym} 100 260 0 1 {name=l16 sig_type=std_logic lab=slb_zero}
C {lab_pin.sym} 100 340 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 360 0 1 {name=l18 sig_type=std_logic lab=0}
C {capa.sym} 300 500 0 0 {name=C0 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 470 0 0 {name=l19 sig_type=std_logic lab=sl_one}
C {lab_pin.sym} 300 530 0 0 {name=l20 sig_type=std_logic lab=0}
C {capa.sym} 450 500 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 470 0 0 {name=l21 sig_type=std_logic lab=slb_one}
C {lab_pin.sym} 450 530 0 0 {name=l22 sig_type=std_logic lab=0}
C {capa.sym} 600 500 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 470 0 0 {name=l23 sig_type=std_logic lab=sl_zero}
C {lab_pin.sym} 600 530 0 0 {name=l24 sig_type=std_logic lab=0}
C {capa.sym} 750 500 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 470 0 0 {name=l25 sig_type=std_logic lab=slb_zero}
C {lab_pin.sym} 750 530 0 0 {name=l26 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* xone searches for key 1, so SL follows EVAL, and xzero for key 0, so SLB does.
* A missing edge leaves the delays unset, and no result is written.
.control
set num_threads=1
tran 5p 4.6n
meas tran eval_rise when v(eval)=CACE\{vdd\}/2 rise=1
meas tran eval_fall when v(eval)=CACE\{vdd\}/2 fall=1
meas tran sl_high when v(sl_one)=CACE\{vdd\}/2 rise=1
meas tran sl_low when v(sl_one)=CACE\{vdd\}/2 fall=1
meas tran slb_high when v(slb_zero)=CACE\{vdd\}/2 rise=1
meas tran slb_low when v(slb_zero)=CACE\{vdd\}/2 fall=1
if time[length(time) - 1] gt 4.599n
  let edges = (sl_high gt 0) + (sl_low gt 0) + (slb_high gt 0) + (slb_low gt 0)
  if edges eq 4
    let sl_rise = sl_high - eval_rise
    let sl_fall = sl_low - eval_fall
    let slb_rise = slb_high - eval_rise
    let slb_fall = slb_low - eval_fall
    echo sldriver.sl_rise = $&sl_rise
    echo sldriver.sl_fall = $&sl_fall
    echo sldriver.slb_rise = $&slb_rise
    echo sldriver.slb_fall = $&slb_fall
    echo $&sl_rise $&sl_fall $&slb_rise $&slb_fall > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  end
end
.endc
"}
