v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -500 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -300 0 0 0 {name=VMLA value="CACE[CACE\{vdd\}/2]" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l3 sig_type=std_logic lab=mla}
C {lab_pin.sym} -300 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -300 300 0 0 {name=VMLB value="CACE[CACE\{vdd\}/2]" savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l5 sig_type=std_logic lab=mlb}
C {lab_pin.sym} -300 330 0 0 {name=l6 sig_type=std_logic lab=0}
C {tincup_compare.sym} 0 0 0 0 {name=xfirst}
C {lab_pin.sym} 100 -60 0 1 {name=l7 sig_type=std_logic lab=mla}
C {lab_pin.sym} -100 -60 0 0 {name=l8 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -40 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 0 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 40 0 1 {name=l12 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 60 0 1 {name=l13 sig_type=std_logic lab=0}
C {tincup_compare.sym} 0 300 0 0 {name=xsecond}
C {lab_pin.sym} 100 240 0 1 {name=l14 sig_type=std_logic lab=mlb}
C {lab_pin.sym} -100 240 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 260 0 0 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 280 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l19 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 360 0 1 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* ML is held at half of VDD. xfirst has D1 and SLB at VDD, xsecond D2 and SL, and
* every other gate is low, so one pair of each stack conducts.
.control
set num_threads=1
* optran with a zero step switches off the transient fallback for the operating point.
optran 1 1 1 0 1u 0
op
if length(v(mla)) eq 1
  let first = -i(vmla)
  let second = -i(vmlb)
  echo compare.miss_current_first = $&first
  echo compare.miss_current_second = $&second
  echo $&first $&second > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
