v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -600 200 0 0 {name=VWL value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 170 0 0 {name=l3 sig_type=std_logic lab=wl}
C {lab_pin.sym} -600 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -600 400 0 0 {name=VWFIRST value="0" savecurrent=false}
C {lab_pin.sym} -600 370 0 0 {name=l5 sig_type=std_logic lab=wfirst}
C {lab_pin.sym} -600 430 0 0 {name=l6 sig_type=std_logic lab=0}
C {bsource.sym} -600 600 0 0 {name=BBL1 VAR=V FUNC="CACE\{vdd\}*(1 - min(max(v(wfirst), 0), 1) + min(max(10*(v(wfirst) - 1), 0), 1))" m=1}
C {lab_pin.sym} -600 570 0 0 {name=l7 sig_type=std_logic lab=bl1}
C {lab_pin.sym} -600 630 0 0 {name=l8 sig_type=std_logic lab=0}
C {bsource.sym} -600 800 0 0 {name=BBL1B VAR=V FUNC="CACE\{vdd\}*(1 - min(max(v(wfirst) - 1.1, 0), 1))" m=1}
C {lab_pin.sym} -600 770 0 0 {name=l9 sig_type=std_logic lab=bl1b}
C {lab_pin.sym} -600 830 0 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} -400 400 0 0 {name=VWSECOND value="0" savecurrent=false}
C {lab_pin.sym} -400 370 0 0 {name=l11 sig_type=std_logic lab=wsecond}
C {lab_pin.sym} -400 430 0 0 {name=l12 sig_type=std_logic lab=0}
C {bsource.sym} -400 600 0 0 {name=BBL2 VAR=V FUNC="CACE\{vdd\}*(1 - min(max(v(wsecond), 0), 1) + min(max(10*(v(wsecond) - 1), 0), 1))" m=1}
C {lab_pin.sym} -400 570 0 0 {name=l13 sig_type=std_logic lab=bl2}
C {lab_pin.sym} -400 630 0 0 {name=l14 sig_type=std_logic lab=0}
C {bsource.sym} -400 800 0 0 {name=BBL2B VAR=V FUNC="CACE\{vdd\}*(1 - min(max(v(wsecond) - 1.1, 0), 1))" m=1}
C {lab_pin.sym} -400 770 0 0 {name=l15 sig_type=std_logic lab=bl2b}
C {lab_pin.sym} -400 830 0 0 {name=l16 sig_type=std_logic lab=0}
C {tincup_bit.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -100 0 0 {name=l17 sig_type=std_logic lab=bl1}
C {lab_pin.sym} -100 -80 0 0 {name=l18 sig_type=std_logic lab=bl1b}
C {lab_pin.sym} -100 -60 0 0 {name=l19 sig_type=std_logic lab=bl2}
C {lab_pin.sym} -100 -40 0 0 {name=l20 sig_type=std_logic lab=bl2b}
C {lab_pin.sym} -100 -20 0 0 {name=l21 sig_type=std_logic lab=wl}
C {lab_pin.sym} -100 0 0 0 {name=l22 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l23 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 1 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 100 0 1 {name=l27 sig_type=std_logic lab=0}
C {code_shown.sym} 500 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.nodeset v(x1.D1)=CACE\{vdd\} v(x1.D1B)=0 v(x1.D2)=CACE\{vdd\} v(x1.D2B)=0

* The halves are written one at a time, each in a sweep of its own source as in
* tb_store_writetrip.sch, while the other half's bit lines stay at VDD. In one sweep of
* both halves, the half that flipped first took the other with it, and both reported the
* same trip level although one of them had been loaded to be weaker.
* BL returns to VDD within 0.1 of the sweep, where the half only holds its new state,
* and BLB falls from 1.1 to 2.1. The storage nodes are read by hierarchical name.
* A half that never flips is given a trip level of 0 V.
.control
set num_threads=1
dc vwfirst 0 2.1 0.5m
meas dc bl_flip_first find v(bl1) when v(x1.d1)=v(x1.d1b) cross=1
meas dc blb_flip_first find v(bl1b) when v(x1.d1)=v(x1.d1b) cross=2
let swept_first = length(v(wfirst)) gt 2.1/0.5e-3
let zero_first = 0
let one_first = 0
if bl_flip_first gt 0
  let zero_first = bl_flip_first
end
if blb_flip_first gt 0
  let one_first = blb_flip_first
end

dc vwsecond 0 2.1 0.5m
meas dc bl_flip_second find v(bl2) when v(x1.d2)=v(x1.d2b) cross=1
meas dc blb_flip_second find v(bl2b) when v(x1.d2)=v(x1.d2b) cross=2
let zero_second = 0
let one_second = 0
if bl_flip_second gt 0
  let zero_second = bl_flip_second
end
if blb_flip_second gt 0
  let one_second = blb_flip_second
end

if dc1.swept_first and length(v(wsecond)) gt 2.1/0.5e-3
  let trip_zero = min(dc1.zero_first, zero_second)
  let trip_one = min(dc1.one_first, one_second)
  echo bit.write_trip_zero = $&trip_zero
  echo bit.write_trip_one = $&trip_one
  echo $&trip_zero $&trip_one > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
