v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {bsource.sym} -250 0 0 0 {name=BACTIVE VAR=I FUNC="30e-9*tanh((v(vdd) - v(vgnda))/0.025)" m=1}
C {lab_pin.sym} -250 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -250 30 0 0 {name=l4 sig_type=std_logic lab=vgnda}
C {tincup_footer.sym} 0 0 0 0 {name=xactive}
C {lab_pin.sym} -100 -40 0 0 {name=l5 sig_type=std_logic lab=vgnda}
C {lab_pin.sym} -100 -20 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 20 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 40 0 1 {name=l9 sig_type=std_logic lab=0}
C {bsource.sym} -250 300 0 0 {name=BRETENTION VAR=I FUNC="30e-9*tanh((v(vdd) - v(vgndr))/0.025)" m=1}
C {lab_pin.sym} -250 270 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -250 330 0 0 {name=l11 sig_type=std_logic lab=vgndr}
C {tincup_footer.sym} 0 300 0 0 {name=xretention}
C {lab_pin.sym} -100 260 0 0 {name=l12 sig_type=std_logic lab=vgndr}
C {lab_pin.sym} -100 280 0 0 {name=l13 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 300 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 320 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l16 sig_type=std_logic lab=0}
C {bsource.sym} -250 600 0 0 {name=BCUTOFF VAR=I FUNC="30e-9*tanh((v(vdd) - v(vgndc))/0.025)" m=1}
C {lab_pin.sym} -250 570 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -250 630 0 0 {name=l18 sig_type=std_logic lab=vgndc}
C {tincup_footer.sym} 0 600 0 0 {name=xcutoff}
C {lab_pin.sym} -100 560 0 0 {name=l19 sig_type=std_logic lab=vgndc}
C {lab_pin.sym} -100 580 0 0 {name=l20 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 600 0 0 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 620 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 640 0 1 {name=l23 sig_type=std_logic lab=0}
C {code_shown.sym} 500 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* Each source stands for the leakage of six bits, 30 nA from VDD into VGND. It gives way
* within about 0.1 V of VDD, so a footer in cut-off that leaks less cannot take VGND past VDD.
* optran with a zero step switches off the transient fallback for the operating point.
* Where Newton, gmin and source stepping all fail, the fallback returns wherever its
* transient ended, and the bench would write that as a result.
.control
set num_threads=1
optran 1 1 1 0 1u 0
op
if length(v(vgnda)) eq 1
  let active = v(vgnda)
  let retention = v(vgndr)
  let cutoff = v(vgndc)
  echo footer.vgnd_active = $&active
  echo footer.vgnd_retention = $&retention
  echo footer.vgnd_cutoff = $&cutoff
  echo $&active $&retention $&cutoff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
