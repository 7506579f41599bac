v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VS value="0" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l3 sig_type=std_logic lab=sv}
C {lab_pin.sym} -400 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {tincup_store.sym} 0 0 0 0 {name=xha}
C {lab_pin.sym} -100 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -40 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -60 0 1 {name=l8 sig_type=std_logic lab=ha_d}
C {lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=ha_db}
C {lab_pin.sym} -100 20 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 40 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 60 0 0 {name=l12 sig_type=std_logic lab=0}
C {bsource.sym} 250 0 0 0 {name=BHA VAR=V FUNC="v(ha_db) + v(sv)" m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l13 sig_type=std_logic lab=ha_d}
C {lab_pin.sym} 250 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {tincup_store.sym} 0 200 0 0 {name=xhb}
C {lab_pin.sym} -100 140 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 160 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 180 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 140 0 1 {name=l18 sig_type=std_logic lab=hb_d}
C {lab_pin.sym} 100 160 0 1 {name=l19 sig_type=std_logic lab=hb_db}
C {lab_pin.sym} -100 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 240 0 0 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 260 0 0 {name=l22 sig_type=std_logic lab=0}
C {bsource.sym} 250 200 0 0 {name=BHB VAR=V FUNC="v(hb_d) - v(sv)" m=1}
C {lab_pin.sym} 250 170 0 0 {name=l23 sig_type=std_logic lab=hb_db}
C {lab_pin.sym} 250 230 0 0 {name=l24 sig_type=std_logic lab=0}
C {tincup_store.sym} 0 400 0 0 {name=xra}
C {lab_pin.sym} -100 340 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 360 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 380 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l28 sig_type=std_logic lab=ra_d}
C {lab_pin.sym} 100 360 0 1 {name=l29 sig_type=std_logic lab=ra_db}
C {lab_pin.sym} -100 420 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 440 0 0 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 460 0 0 {name=l32 sig_type=std_logic lab=0}
C {bsource.sym} 250 400 0 0 {name=BRA VAR=V FUNC="v(ra_db) + v(sv)" m=1}
C {lab_pin.sym} 250 370 0 0 {name=l33 sig_type=std_logic lab=ra_d}
C {lab_pin.sym} 250 430 0 0 {name=l34 sig_type=std_logic lab=0}
C {tincup_store.sym} 0 600 0 0 {name=xrb}
C {lab_pin.sym} -100 540 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 560 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 580 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 540 0 1 {name=l38 sig_type=std_logic lab=rb_d}
C {lab_pin.sym} 100 560 0 1 {name=l39 sig_type=std_logic lab=rb_db}
C {lab_pin.sym} -100 620 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 640 0 0 {name=l41 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 660 0 0 {name=l42 sig_type=std_logic lab=0}
C {bsource.sym} 250 600 0 0 {name=BRB VAR=V FUNC="v(rb_d) - v(sv)" m=1}
C {lab_pin.sym} 250 570 0 0 {name=l43 sig_type=std_logic lab=rb_db}
C {lab_pin.sym} 250 630 0 0 {name=l44 sig_type=std_logic lab=0}
C {code_shown.sym} 500 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* Butterflies in axes turned by 45 degrees (Seevinck), as in sizing/snm.spice. Each
* curve comes from its own instance, whose input node a B source holds at the other
* node plus or minus sv, so the instance's other inverter only loads the source.
* xha and xhb give the hold butterfly, xra and xrb the read butterfly.
* A point counts only while all four nodes of its loop lie within the supply (1 mV
* of tolerance). Past a stable point the source drives an inverter input beyond the
* rail and the curves part again, which at the hot corners read as a larger lobe.
.control
set num_threads=1
dc vs -CACE\{vdd\} CACE\{vdd\} 2m
if length(v(sv)) gt 2*CACE\{vdd\}/2e-3
  let top = v(vdd) + 1m
  let hold_inside = (v(ha_d) ge -1m) and (v(ha_d) le top) and (v(ha_db) ge -1m) and (v(ha_db) le top) and (v(hb_d) ge -1m) and (v(hb_d) le top) and (v(hb_db) ge -1m) and (v(hb_db) le top)
  let read_inside = (v(ra_d) ge -1m) and (v(ra_d) le top) and (v(ra_db) ge -1m) and (v(ra_db) le top) and (v(rb_d) ge -1m) and (v(rb_d) le top) and (v(rb_db) ge -1m) and (v(rb_db) le top)
  let hold_side = hold_inside*(v(ha_d) + v(ha_db) - v(hb_d) - v(hb_db))/2
  let read_side = read_inside*(v(ra_d) + v(ra_db) - v(rb_d) - v(rb_db))/2
  let hold_snm = min(vecmax(hold_side), vecmax(-hold_side))
  let read_snm = min(vecmax(read_side), vecmax(-read_side))
  echo store.hold_snm = $&hold_snm
  echo store.read_snm = $&read_snm
  echo $&hold_snm $&read_snm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
