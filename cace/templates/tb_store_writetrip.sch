v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VWL value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l3 sig_type=std_logic lab=wl}
C {lab_pin.sym} -400 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -400 400 0 0 {name=VW value="0" savecurrent=false}
C {lab_pin.sym} -400 370 0 0 {name=l5 sig_type=std_logic lab=w}
C {lab_pin.sym} -400 430 0 0 {name=l6 sig_type=std_logic lab=0}
C {bsource.sym} 250 0 0 0 {name=BBL VAR=V FUNC="CACE\{vdd\}*(1 - min(max(v(w), 0), 1) + min(max(v(w) - 1, 0), 1))" m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l7 sig_type=std_logic lab=bl}
C {lab_pin.sym} 250 30 0 0 {name=l8 sig_type=std_logic lab=0}
C {bsource.sym} 250 200 0 0 {name=BBLB VAR=V FUNC="CACE\{vdd\}*(1 - min(max(v(w) - 2, 0), 1))" m=1}
C {lab_pin.sym} 250 170 0 0 {name=l9 sig_type=std_logic lab=blb}
C {lab_pin.sym} 250 230 0 0 {name=l10 sig_type=std_logic lab=0}
C {tincup_store.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -60 0 0 {name=l11 sig_type=std_logic lab=bl}
C {lab_pin.sym} -100 -40 0 0 {name=l12 sig_type=std_logic lab=blb}
C {lab_pin.sym} -100 -20 0 0 {name=l13 sig_type=std_logic lab=wl}
C {lab_pin.sym} 100 -60 0 1 {name=l14 sig_type=std_logic lab=d}
C {lab_pin.sym} 100 -40 0 1 {name=l15 sig_type=std_logic lab=db}
C {lab_pin.sym} -100 20 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 40 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 60 0 0 {name=l18 sig_type=std_logic lab=0}
C {code_shown.sym} 500 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.nodeset v(d)=CACE\{vdd\} v(db)=0

* While w goes from 0 to 1, BL falls with BLB at VDD and the half flips to 0.
* BL then returns, and from w = 2 to 3 BLB falls and flips it back. The sweep
* carries the state from point to point, so each flip is at its DC trip level.
* A half that never flips is given a trip level of 0 V.
.control
set num_threads=1
dc vw 0 3 0.5m
meas dc bl_flip find v(bl) when v(d)=v(db) cross=1
meas dc blb_flip find v(blb) when v(d)=v(db) cross=2
if length(v(w)) gt 3/0.5e-3
  let trip_zero = 0
  let trip_one = 0
  if bl_flip gt 0
    let trip_zero = bl_flip
  end
  if blb_flip gt 0
    let trip_one = blb_flip
  end
  echo store.write_trip_zero = $&trip_zero
  echo store.write_trip_one = $&trip_one
  echo $&trip_zero $&trip_one > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
