v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=VPREB value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=preb}
C {lab_pin.sym} -600 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -400 0 0 0 {name=VDDK value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l3 sig_type=std_logic lab=vddk}
C {lab_pin.sym} -400 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VMLK value="CACE[CACE\{vdd\} - 0.1]" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l5 sig_type=std_logic lab=mlk}
C {lab_pin.sym} -400 230 0 0 {name=l6 sig_type=std_logic lab=0}
C {tincup_precharge.sym} 0 0 0 0 {name=xkeeper}
C {lab_pin.sym} -100 -40 0 0 {name=l7 sig_type=std_logic lab=mlk}
C {lab_pin.sym} -100 -20 0 0 {name=l8 sig_type=std_logic lab=preb}
C {lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=missk}
C {lab_pin.sym} 100 20 0 1 {name=l10 sig_type=std_logic lab=vddk}
C {lab_pin.sym} 100 40 0 1 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -400 400 0 0 {name=VDDL value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 370 0 0 {name=l12 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -400 430 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} -400 600 0 0 {name=VMLL value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 570 0 0 {name=l14 sig_type=std_logic lab=mll}
C {lab_pin.sym} -400 630 0 0 {name=l15 sig_type=std_logic lab=0}
C {tincup_precharge.sym} 0 400 0 0 {name=xleak}
C {lab_pin.sym} -100 360 0 0 {name=l16 sig_type=std_logic lab=mll}
C {lab_pin.sym} -100 380 0 0 {name=l17 sig_type=std_logic lab=preb}
C {lab_pin.sym} 100 360 0 1 {name=l18 sig_type=std_logic lab=missl}
C {lab_pin.sym} 100 420 0 1 {name=l19 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 100 440 0 1 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* PREB is high and each instance has a supply of its own. xkeeper holds ML at
* VDD - 0.1 V, where the keeper current flows into VMLK. xleak holds ML at VDD,
* and VDDL gives its leakage.
.control
set num_threads=1
* optran with a zero step switches off the transient fallback for the operating point.
optran 1 1 1 0 1u 0
op
if length(v(mlk)) eq 1
  let keeper = i(vmlk)
  let leakage = -i(vddl)
  echo precharge.keeper_current = $&keeper
  echo precharge.leakage = $&leakage
  echo $&keeper $&leakage > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
