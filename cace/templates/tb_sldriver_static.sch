v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=VHIGH value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=high}
C {lab_pin.sym} -600 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -400 0 0 0 {name=VDD0 value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l3 sig_type=std_logic lab=vdd0}
C {lab_pin.sym} -400 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -100 -60 0 0 {name=l5 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -40 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 -20 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l8 sig_type=std_logic lab=sl0}
C {lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=slb0}
C {lab_pin.sym} 100 40 0 1 {name=l10 sig_type=std_logic lab=vdd0}
C {lab_pin.sym} 100 60 0 1 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -400 300 0 0 {name=VDD1 value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l12 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} -400 330 0 0 {name=l13 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 300 0 0 {name=x1}
C {lab_pin.sym} -100 240 0 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 260 0 0 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 280 0 0 {name=l16 sig_type=std_logic lab=high}
C {lab_pin.sym} 100 240 0 1 {name=l17 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 100 260 0 1 {name=l18 sig_type=std_logic lab=slb1}
C {lab_pin.sym} 100 340 0 1 {name=l19 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 100 360 0 1 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} -400 600 0 0 {name=VDD2 value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 570 0 0 {name=l21 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} -400 630 0 0 {name=l22 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 600 0 0 {name=x2}
C {lab_pin.sym} -100 540 0 0 {name=l23 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 560 0 0 {name=l24 sig_type=std_logic lab=high}
C {lab_pin.sym} -100 580 0 0 {name=l25 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 540 0 1 {name=l26 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 100 560 0 1 {name=l27 sig_type=std_logic lab=slb2}
C {lab_pin.sym} 100 640 0 1 {name=l28 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 100 660 0 1 {name=l29 sig_type=std_logic lab=0}
C {vsource.sym} -400 900 0 0 {name=VDD3 value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 870 0 0 {name=l30 sig_type=std_logic lab=vdd3}
C {lab_pin.sym} -400 930 0 0 {name=l31 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 900 0 0 {name=x3}
C {lab_pin.sym} -100 840 0 0 {name=l32 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 860 0 0 {name=l33 sig_type=std_logic lab=high}
C {lab_pin.sym} -100 880 0 0 {name=l34 sig_type=std_logic lab=high}
C {lab_pin.sym} 100 840 0 1 {name=l35 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 100 860 0 1 {name=l36 sig_type=std_logic lab=slb3}
C {lab_pin.sym} 100 940 0 1 {name=l37 sig_type=std_logic lab=vdd3}
C {lab_pin.sym} 100 960 0 1 {name=l38 sig_type=std_logic lab=0}
C {vsource.sym} -400 1200 0 0 {name=VDD4 value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 1170 0 0 {name=l39 sig_type=std_logic lab=vdd4}
C {lab_pin.sym} -400 1230 0 0 {name=l40 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 1200 0 0 {name=x4}
C {lab_pin.sym} -100 1140 0 0 {name=l41 sig_type=std_logic lab=high}
C {lab_pin.sym} -100 1160 0 0 {name=l42 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 1180 0 0 {name=l43 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 1140 0 1 {name=l44 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 100 1160 0 1 {name=l45 sig_type=std_logic lab=slb4}
C {lab_pin.sym} 100 1240 0 1 {name=l46 sig_type=std_logic lab=vdd4}
C {lab_pin.sym} 100 1260 0 1 {name=l47 sig_type=std_logic lab=0}
C {vsource.sym} -400 1500 0 0 {name=VDD5 value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 1470 0 0 {name=l48 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} -400 1530 0 0 {name=l49 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 1500 0 0 {name=x5}
C {lab_pin.sym} -100 1440 0 0 {name=l50 sig_type=std_logic lab=high}
C {lab_pin.sym} -100 1460 0 0 {name=l51 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 1480 0 0 {name=l52 sig_type=std_logic lab=high}
C {lab_pin.sym} 100 1440 0 1 {name=l53 sig_type=std_logic lab=sl5}
C {lab_pin.sym} 100 1460 0 1 {name=l54 sig_type=std_logic lab=slb5}
C {lab_pin.sym} 100 1540 0 1 {name=l55 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 100 1560 0 1 {name=l56 sig_type=std_logic lab=0}
C {vsource.sym} -400 1800 0 0 {name=VDD6 value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 1770 0 0 {name=l57 sig_type=std_logic lab=vdd6}
C {lab_pin.sym} -400 1830 0 0 {name=l58 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 1800 0 0 {name=x6}
C {lab_pin.sym} -100 1740 0 0 {name=l59 sig_type=std_logic lab=high}
C {lab_pin.sym} -100 1760 0 0 {name=l60 sig_type=std_logic lab=high}
C {lab_pin.sym} -100 1780 0 0 {name=l61 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 1740 0 1 {name=l62 sig_type=std_logic lab=sl6}
C {lab_pin.sym} 100 1760 0 1 {name=l63 sig_type=std_logic lab=slb6}
C {lab_pin.sym} 100 1840 0 1 {name=l64 sig_type=std_logic lab=vdd6}
C {lab_pin.sym} 100 1860 0 1 {name=l65 sig_type=std_logic lab=0}
C {vsource.sym} -400 2100 0 0 {name=VDD7 value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 2070 0 0 {name=l66 sig_type=std_logic lab=vdd7}
C {lab_pin.sym} -400 2130 0 0 {name=l67 sig_type=std_logic lab=0}
C {tincup_sldriver.sym} 0 2100 0 0 {name=x7}
C {lab_pin.sym} -100 2040 0 0 {name=l68 sig_type=std_logic lab=high}
C {lab_pin.sym} -100 2060 0 0 {name=l69 sig_type=std_logic lab=high}
C {lab_pin.sym} -100 2080 0 0 {name=l70 sig_type=std_logic lab=high}
C {lab_pin.sym} 100 2040 0 1 {name=l71 sig_type=std_logic lab=sl7}
C {lab_pin.sym} 100 2060 0 1 {name=l72 sig_type=std_logic lab=slb7}
C {lab_pin.sym} 100 2140 0 1 {name=l73 sig_type=std_logic lab=vdd7}
C {lab_pin.sym} 100 2160 0 1 {name=l74 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* Instance N has EVAL, SK and SM set to the bits of N and a supply of its own.
* Inputs that are high come from VHIGH, so VDDN carries only the instance's own current.
* Instances 0 to 3 have EVAL low and give the standby current.
.control
set num_threads=1
* optran with a zero step switches off the transient fallback for the operating point.
optran 1 1 1 0 1u 0
op
if length(v(sl0)) eq 1
  let errors = 0
  let errors = errors + (abs(v(sl0)) gt 0.1*CACE\{vdd\}) + (abs(v(slb0)) gt 0.1*CACE\{vdd\})
  let errors = errors + (abs(v(sl1)) gt 0.1*CACE\{vdd\}) + (abs(v(slb1)) gt 0.1*CACE\{vdd\})
  let errors = errors + (abs(v(sl2)) gt 0.1*CACE\{vdd\}) + (abs(v(slb2)) gt 0.1*CACE\{vdd\})
  let errors = errors + (abs(v(sl3)) gt 0.1*CACE\{vdd\}) + (abs(v(slb3)) gt 0.1*CACE\{vdd\})
  let errors = errors + (abs(v(sl4)) gt 0.1*CACE\{vdd\}) + (abs(v(slb4) - CACE\{vdd\}) gt 0.1*CACE\{vdd\})
  let errors = errors + (abs(v(sl5)) gt 0.1*CACE\{vdd\}) + (abs(v(slb5)) gt 0.1*CACE\{vdd\})
  let errors = errors + (abs(v(sl6) - CACE\{vdd\}) gt 0.1*CACE\{vdd\}) + (abs(v(slb6)) gt 0.1*CACE\{vdd\})
  let errors = errors + (abs(v(sl7)) gt 0.1*CACE\{vdd\}) + (abs(v(slb7)) gt 0.1*CACE\{vdd\})
  let standby0 = -i(vdd0)
  let standby1 = -i(vdd1)
  let standby2 = -i(vdd2)
  let standby3 = -i(vdd3)
  echo sldriver.logic_errors = $&errors
  echo $&errors $&standby0 $&standby1 $&standby2 $&standby3 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
