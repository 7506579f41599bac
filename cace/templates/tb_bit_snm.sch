v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -500 0 0 0 {name=VDD value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -500 200 0 0 {name=VS value="0" savecurrent=false}
C {lab_pin.sym} -500 170 0 0 {name=l3 sig_type=std_logic lab=sv}
C {lab_pin.sym} -500 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {tincup_bit.sym} 0 0 0 0 {name=xha}
C {lab_pin.sym} -100 -100 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -60 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -40 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l9 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 0 0 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 1 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 100 0 1 {name=l15 sig_type=std_logic lab=0}
C {bsource.sym} 250 0 0 0 {name=BHA1 VAR=V FUNC="v(xha.D1B) + v(sv)" m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l16 sig_type=std_logic lab=xha.D1}
C {lab_pin.sym} 250 30 0 0 {name=l17 sig_type=std_logic lab=0}
C {bsource.sym} 450 0 0 0 {name=BHA2 VAR=V FUNC="v(xha.D2B) + v(sv)" m=1}
C {lab_pin.sym} 450 -30 0 0 {name=l18 sig_type=std_logic lab=xha.D2}
C {lab_pin.sym} 450 30 0 0 {name=l19 sig_type=std_logic lab=0}
C {tincup_bit.sym} 0 300 0 0 {name=xhb}
C {lab_pin.sym} -100 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 220 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 240 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 260 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 280 0 0 {name=l24 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 300 0 0 {name=l25 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 320 0 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 380 0 1 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 400 0 1 {name=l30 sig_type=std_logic lab=0}
C {bsource.sym} 250 300 0 0 {name=BHB1 VAR=V FUNC="v(xhb.D1) - v(sv)" m=1}
C {lab_pin.sym} 250 270 0 0 {name=l31 sig_type=std_logic lab=xhb.D1B}
C {lab_pin.sym} 250 330 0 0 {name=l32 sig_type=std_logic lab=0}
C {bsource.sym} 450 300 0 0 {name=BHB2 VAR=V FUNC="v(xhb.D2) - v(sv)" m=1}
C {lab_pin.sym} 450 270 0 0 {name=l33 sig_type=std_logic lab=xhb.D2B}
C {lab_pin.sym} 450 330 0 0 {name=l34 sig_type=std_logic lab=0}
C {tincup_bit.sym} 0 600 0 0 {name=xra}
C {lab_pin.sym} -100 500 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 520 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 540 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 560 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 580 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 600 0 0 {name=l40 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 620 0 0 {name=l41 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 500 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 660 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 680 0 1 {name=l44 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 700 0 1 {name=l45 sig_type=std_logic lab=0}
C {bsource.sym} 250 600 0 0 {name=BRA1 VAR=V FUNC="v(xra.D1B) + v(sv)" m=1}
C {lab_pin.sym} 250 570 0 0 {name=l46 sig_type=std_logic lab=xra.D1}
C {lab_pin.sym} 250 630 0 0 {name=l47 sig_type=std_logic lab=0}
C {bsource.sym} 450 600 0 0 {name=BRA2 VAR=V FUNC="v(xra.D2B) + v(sv)" m=1}
C {lab_pin.sym} 450 570 0 0 {name=l48 sig_type=std_logic lab=xra.D2}
C {lab_pin.sym} 450 630 0 0 {name=l49 sig_type=std_logic lab=0}
C {tincup_bit.sym} 0 900 0 0 {name=xrb}
C {lab_pin.sym} -100 800 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 820 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 840 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 860 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 880 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 900 0 0 {name=l55 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 920 0 0 {name=l56 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 800 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 960 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 980 0 1 {name=l59 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 1000 0 1 {name=l60 sig_type=std_logic lab=0}
C {bsource.sym} 250 900 0 0 {name=BRB1 VAR=V FUNC="v(xrb.D1) - v(sv)" m=1}
C {lab_pin.sym} 250 870 0 0 {name=l61 sig_type=std_logic lab=xrb.D1B}
C {lab_pin.sym} 250 930 0 0 {name=l62 sig_type=std_logic lab=0}
C {bsource.sym} 450 900 0 0 {name=BRB2 VAR=V FUNC="v(xrb.D2) - v(sv)" m=1}
C {lab_pin.sym} 450 870 0 0 {name=l63 sig_type=std_logic lab=xrb.D2B}
C {lab_pin.sym} 450 930 0 0 {name=l64 sig_type=std_logic lab=0}
C {code_shown.sym} 700 -100 0 0 {name=CONTROL only_toplevel=false value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}

* The storage nodes are inside the bit, so each B source is tied to its node by the
* hierarchical name (xha.D1). As in tb_store_snm.sch, every instance gives one curve of
* each half's butterfly: xha and xhb in hold, xra and xrb in read.
* A point counts only while all four nodes of its loop lie within the supply (1 mV
* of tolerance). Past a stable point the source drives an inverter input beyond the
* rail and the curves part again, which at the hot corners read as a larger lobe.
.control
set num_threads=1
dc vs -CACE\{vdd\} CACE\{vdd\} 2m
if length(v(sv)) gt 2*CACE\{vdd\}/2e-3
  let top = v(vdd) + 1m
  let hold_first = ((v(xha.d1) ge -1m) and (v(xha.d1) le top) and (v(xha.d1b) ge -1m) and (v(xha.d1b) le top) and (v(xhb.d1) ge -1m) and (v(xhb.d1) le top) and (v(xhb.d1b) ge -1m) and (v(xhb.d1b) le top))*(v(xha.d1) + v(xha.d1b) - v(xhb.d1) - v(xhb.d1b))/2
  let hold_second = ((v(xha.d2) ge -1m) and (v(xha.d2) le top) and (v(xha.d2b) ge -1m) and (v(xha.d2b) le top) and (v(xhb.d2) ge -1m) and (v(xhb.d2) le top) and (v(xhb.d2b) ge -1m) and (v(xhb.d2b) le top))*(v(xha.d2) + v(xha.d2b) - v(xhb.d2) - v(xhb.d2b))/2
  let read_first = ((v(xra.d1) ge -1m) and (v(xra.d1) le top) and (v(xra.d1b) ge -1m) and (v(xra.d1b) le top) and (v(xrb.d1) ge -1m) and (v(xrb.d1) le top) and (v(xrb.d1b) ge -1m) and (v(xrb.d1b) le top))*(v(xra.d1) + v(xra.d1b) - v(xrb.d1) - v(xrb.d1b))/2
  let read_second = ((v(xra.d2) ge -1m) and (v(xra.d2) le top) and (v(xra.d2b) ge -1m) and (v(xra.d2b) le top) and (v(xrb.d2) ge -1m) and (v(xrb.d2) le top) and (v(xrb.d2b) ge -1m) and (v(xrb.d2b) le top))*(v(xra.d2) + v(xra.d2b) - v(xrb.d2) - v(xrb.d2b))/2
  let hold_snm = min(min(vecmax(hold_first), vecmax(-hold_first)), min(vecmax(hold_second), vecmax(-hold_second)))
  let read_snm = min(min(vecmax(read_first), vecmax(-read_first)), min(vecmax(read_second), vecmax(-read_second)))
  echo bit.hold_snm = $&hold_snm
  echo bit.read_snm = $&read_snm
  echo $&hold_snm $&read_snm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
