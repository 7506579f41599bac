v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tincup_bit.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=bl1}
C {lab_pin.sym} -100 -80 0 0 {name=l2 sig_type=std_logic lab=bl1b}
C {lab_pin.sym} -100 -60 0 0 {name=l3 sig_type=std_logic lab=bl2}
C {lab_pin.sym} -100 -40 0 0 {name=l4 sig_type=std_logic lab=bl2b}
C {lab_pin.sym} -100 -20 0 0 {name=l5 sig_type=std_logic lab=wl}
C {lab_pin.sym} -100 0 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 20 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 1 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 100 0 1 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -400 -100 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -130 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -70 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} -550 50 0 0 {name=VBL1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -550 20 0 0 {name=l14 sig_type=std_logic lab=bl1}
C {lab_pin.sym} -550 80 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} -400 50 0 0 {name=VBL1B value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 20 0 0 {name=l20 sig_type=std_logic lab=bl1b}
C {lab_pin.sym} -400 80 0 0 {name=l21 sig_type=std_logic lab=0}
C {vsource.sym} -250 50 0 0 {name=VBL2 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -250 20 0 0 {name=l22 sig_type=std_logic lab=bl2}
C {lab_pin.sym} -250 80 0 0 {name=l23 sig_type=std_logic lab=0}
C {vsource.sym} -100 250 0 0 {name=VBL2B value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -100 220 0 0 {name=l24 sig_type=std_logic lab=bl2b}
C {lab_pin.sym} -100 280 0 0 {name=l25 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VWL value=0 savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l16 sig_type=std_logic lab=wl}
C {lab_pin.sym} -400 230 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -400 350 0 0 {name=VFORCE value=0 savecurrent=false}
C {lab_pin.sym} -400 320 0 0 {name=l18 sig_type=std_logic lab=force}
C {lab_pin.sym} -400 380 0 0 {name=l19 sig_type=std_logic lab=0}
C {code_shown.sym} 250 -150 0 0 {name=CONTROL only_toplevel=false value="* FORCING PATHS
* A path is closed by altering its resistor to 1 mOhm, so one instance gives every curve and
* keeps its mismatch sample. The open paths carry at most 1.3 fA.
RFORCE_D1 force xdut.d1 1e15
RFORCE_D1B force xdut.d1b 1e15
RFORCE_D2 force xdut.d2 1e15
RFORCE_D2B force xdut.d2b 1e15
.nodeset v(xdut.d1)=\{vdd\} v(xdut.d1b)=0 v(xdut.d2)=\{vdd\} v(xdut.d2b)=0
.csparam supply=\{vdd\}

.control
set num_threads=1
set wr_singlescale
* HOLD BIAS
foreach node d1 d1b d2 d2b
  alter rforce_$node = 1e-3
  dc vforce 0 $&supply 5m
  wrdata snm_hold_\{$node\}.txt v(xdut.d1) v(xdut.d1b) v(xdut.d2) v(xdut.d2b)
  alter rforce_$node = 1e15
end

* READ BIAS
* The half not under test gets its stored data on its bit lines, so it carries no current while
* it holds. Both bit lines at vdd would lift its 0 node by read disturb past the lost-state bound.
alter vwl dc = $&supply
alter vbl2b dc = 0
foreach node d1 d1b
  alter rforce_$node = 1e-3
  dc vforce 0 $&supply 5m
  wrdata snm_read_\{$node\}.txt v(xdut.d1) v(xdut.d1b) v(xdut.d2) v(xdut.d2b)
  alter rforce_$node = 1e15
end

alter vbl2b dc = $&supply
alter vbl1b dc = 0
foreach node d2 d2b
  alter rforce_$node = 1e-3
  dc vforce 0 $&supply 5m
  wrdata snm_read_\{$node\}.txt v(xdut.d1) v(xdut.d1b) v(xdut.d2) v(xdut.d2b)
  alter rforce_$node = 1e15
end
.endc
"}
