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
C {vsource.sym} -400 50 0 0 {name=VWL value="DC \{vdd\} PWL(0 0 0.2n 0 0.25n \{vdd\} 2.2n \{vdd\} 2.25n 0 2.6n 0 2.65n \{vdd\} 4.6n \{vdd\} 4.65n 0)" savecurrent=false}
C {lab_pin.sym} -400 20 0 0 {name=l14 sig_type=std_logic lab=wl}
C {lab_pin.sym} -400 80 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=VW value=0 savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l16 sig_type=std_logic lab=w}
C {lab_pin.sym} -400 230 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -400 350 0 0 {name=VWRITE value="DC \{vdd\} PWL(0 0 2.4n 0 2.45n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 320 0 0 {name=l18 sig_type=std_logic lab=write}
C {lab_pin.sym} -400 380 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} -250 350 0 0 {name=VWRITEB value="DC \{vdd\} PWL(0 \{vdd\} 2.4n \{vdd\} 2.45n 0)" savecurrent=false}
C {lab_pin.sym} -250 320 0 0 {name=l20 sig_type=std_logic lab=writeb}
C {lab_pin.sym} -250 380 0 0 {name=l21 sig_type=std_logic lab=0}
C {vsource.sym} -100 350 0 0 {name=VHOLD value="DC 1 PWL(0 0)" savecurrent=false}
C {lab_pin.sym} -100 320 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} -100 380 0 0 {name=l23 sig_type=std_logic lab=0}
C {code_shown.sym} 250 -150 0 0 {name=CONTROL only_toplevel=false value="* BIT LINES
* The DC sweep of w lowers one bit line at a time and brings it back: BL1 from w = 0 to 2 and
* BL1B from 2 to 4, then BL2 from 5 to 7 and BL2B from 7 to 9. The sweep carries the state from
* point to point, so each flip is at its DC trip level and the next phase writes the value back.
* The half not under test holds 1 with its data on its bit lines, so it carries no current, and
* the held lines change over from w = 4 to 5. With both its lines at vdd its 0 node would sit
* past the lost-state bound by read disturb, and a half left to itself fell to its metastable
* point when ngspice restarted at the other half's flip.
* In the transient w and hold stay at 0, and the write levels come from VWRITE and VWRITEB.
BBL1 bl1 0 V='min(v(write), \{vdd\}*(1 - min(max(v(w), 0), 1) + min(max(v(w) - 1, 0), 1)))'
BBL1B bl1b 0 V='min(v(writeb), \{vdd\}*(1 - min(max(v(w) - 2, 0), 1) + min(max(v(w) - 3, 0), 1) - v(hold)*min(max(v(w) - 4, 0), 1)))'
BBL2 bl2 0 V='min(v(write), \{vdd\}*(1 - min(max(v(w) - 5, 0), 1) + min(max(v(w) - 6, 0), 1)))'
BBL2B bl2b 0 V='min(v(writeb), \{vdd\}*(1 - v(hold)*(1 - min(max(v(w) - 4, 0), 1)) - min(max(v(w) - 7, 0), 1) + min(max(v(w) - 8, 0), 1)))'

* STORED STATE
* Both halves start at 1. The first word-line pulse writes 0 into both, the second 1.
.nodeset v(xdut.d1)=\{vdd\} v(xdut.d1b)=0 v(xdut.d2)=\{vdd\} v(xdut.d2b)=0
.ic v(xdut.d1)=\{vdd\} v(xdut.d1b)=0 v(xdut.d2)=\{vdd\} v(xdut.d2b)=0
.csparam supply=\{vdd\}

.control
set num_threads=1
set wr_singlescale
let step = 5m/supply
dc vw 0 9 $&step
wrdata write_trip.txt v(bl1) v(bl1b) v(bl2) v(bl2b) v(xdut.d1) v(xdut.d1b) v(xdut.d2) v(xdut.d2b)

tran 5p 4.9n 0 5p
wrdata write_time.txt v(wl) v(xdut.d1) v(xdut.d1b) v(xdut.d2) v(xdut.d2b)
.endc
"}
