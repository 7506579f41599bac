.csparam supply={vdd}
.csparam gated={gated}
.csparam d1_w0b0={d1_w0b0}
.csparam d2_w0b0={d2_w0b0}
.csparam d1_w0b1={d1_w0b1}
.csparam d2_w0b1={d2_w0b1}
.csparam d1_w0b2={d1_w0b2}
.csparam d2_w0b2={d2_w0b2}
.csparam d1_w0b3={d1_w0b3}
.csparam d2_w0b3={d2_w0b3}
.csparam d1_w0b4={d1_w0b4}
.csparam d2_w0b4={d2_w0b4}
.csparam d1_w0b5={d1_w0b5}
.csparam d2_w0b5={d2_w0b5}
.csparam d1_w1b0={d1_w1b0}
.csparam d2_w1b0={d2_w1b0}
.csparam d1_w1b1={d1_w1b1}
.csparam d2_w1b1={d2_w1b1}
.csparam d1_w1b2={d1_w1b2}
.csparam d2_w1b2={d2_w1b2}
.csparam d1_w1b3={d1_w1b3}
.csparam d2_w1b3={d2_w1b3}
.csparam d1_w1b4={d1_w1b4}
.csparam d2_w1b4={d2_w1b4}
.csparam d1_w1b5={d1_w1b5}
.csparam d2_w1b5={d2_w1b5}

* SUPPLIES AND STANDBY BIAS
* Both words hold the same values, each with its own precharge cell and footer. The match lines
* are held by their precharge devices, the search lines are low and the bit lines at VDD.
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VBL bl 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VPREB preb 0 0
XPC0 ml0 preb miss0 vdd vss tincup_precharge
XPC1 ml1 preb miss1 vdd vss tincup_precharge
VSL0 sl0 0 0
VSLB0 slb0 0 0
VSL1 sl1 0 0
VSLB1 slb1 0 0
VSL2 sl2 0 0
VSLB2 slb2 0 0
VSL3 sl3 0 0
VSLB3 slb3 0 0
VSL4 sl4 0 0
VSLB4 slb4 0 0
VSL5 sl5 0 0
VSLB5 slb5 0 0

* FOOTERS
* Retention: the main switch is off (ACT low) and VGND is held by the diode-connected device
* above the stacked switch (RET high). Ungated: VGND is tied to VSS.
.if (gated == 1)
VACT act 0 0
VRET ret 0 {vdd}
XMAIN0 vgnd0 act vss vss sg13_lv_nmos w={w_main} l={l_main} ng=1 m=1
XDIODE0 vgnd0 vgnd0 inner0 vss sg13_lv_nmos w={w_diode} l={l_diode} ng=1 m=1
XRET0 inner0 ret vss vss sg13_lv_nmos w={w_retain} l={l_retain} ng=1 m=1
XMAIN1 vgnd1 act vss vss sg13_lv_nmos w={w_main} l={l_main} ng=1 m=1
XDIODE1 vgnd1 vgnd1 inner1 vss sg13_lv_nmos w={w_diode} l={l_diode} ng=1 m=1
XRET1 inner1 ret vss vss sg13_lv_nmos w={w_retain} l={l_retain} ng=1 m=1
.else
VACT act 0 0
VRET ret 0 0
VTIE0 vgnd0 vss 0
VTIE1 vgnd1 vss 0
.endif

* HOLDING ELEMENTS
* Each pushes a storage half back only when its nodes come within 0.1 V of the flipped state,
* so it carries no current in the intended state. The bench prints the largest current.

BHOLD1_w0b0 xtile.xw0b0_d1b xtile.xw0b0_d1 I=hold_gain*(2*d1_w0b0-1)*max(0, (2*d1_w0b0-1)*(v(xtile.xw0b0_d1b)-v(xtile.xw0b0_d1))+0.1)
BHOLD2_w0b0 xtile.xw0b0_d2b xtile.xw0b0_d2 I=hold_gain*(2*d2_w0b0-1)*max(0, (2*d2_w0b0-1)*(v(xtile.xw0b0_d2b)-v(xtile.xw0b0_d2))+0.1)
BHOLD1_w0b1 xtile.xw0b1_d1b xtile.xw0b1_d1 I=hold_gain*(2*d1_w0b1-1)*max(0, (2*d1_w0b1-1)*(v(xtile.xw0b1_d1b)-v(xtile.xw0b1_d1))+0.1)
BHOLD2_w0b1 xtile.xw0b1_d2b xtile.xw0b1_d2 I=hold_gain*(2*d2_w0b1-1)*max(0, (2*d2_w0b1-1)*(v(xtile.xw0b1_d2b)-v(xtile.xw0b1_d2))+0.1)
BHOLD1_w0b2 xtile.xw0b2_d1b xtile.xw0b2_d1 I=hold_gain*(2*d1_w0b2-1)*max(0, (2*d1_w0b2-1)*(v(xtile.xw0b2_d1b)-v(xtile.xw0b2_d1))+0.1)
BHOLD2_w0b2 xtile.xw0b2_d2b xtile.xw0b2_d2 I=hold_gain*(2*d2_w0b2-1)*max(0, (2*d2_w0b2-1)*(v(xtile.xw0b2_d2b)-v(xtile.xw0b2_d2))+0.1)
BHOLD1_w0b3 xtile.xw0b3_d1b xtile.xw0b3_d1 I=hold_gain*(2*d1_w0b3-1)*max(0, (2*d1_w0b3-1)*(v(xtile.xw0b3_d1b)-v(xtile.xw0b3_d1))+0.1)
BHOLD2_w0b3 xtile.xw0b3_d2b xtile.xw0b3_d2 I=hold_gain*(2*d2_w0b3-1)*max(0, (2*d2_w0b3-1)*(v(xtile.xw0b3_d2b)-v(xtile.xw0b3_d2))+0.1)
BHOLD1_w0b4 xtile.xw0b4_d1b xtile.xw0b4_d1 I=hold_gain*(2*d1_w0b4-1)*max(0, (2*d1_w0b4-1)*(v(xtile.xw0b4_d1b)-v(xtile.xw0b4_d1))+0.1)
BHOLD2_w0b4 xtile.xw0b4_d2b xtile.xw0b4_d2 I=hold_gain*(2*d2_w0b4-1)*max(0, (2*d2_w0b4-1)*(v(xtile.xw0b4_d2b)-v(xtile.xw0b4_d2))+0.1)
BHOLD1_w0b5 xtile.xw0b5_d1b xtile.xw0b5_d1 I=hold_gain*(2*d1_w0b5-1)*max(0, (2*d1_w0b5-1)*(v(xtile.xw0b5_d1b)-v(xtile.xw0b5_d1))+0.1)
BHOLD2_w0b5 xtile.xw0b5_d2b xtile.xw0b5_d2 I=hold_gain*(2*d2_w0b5-1)*max(0, (2*d2_w0b5-1)*(v(xtile.xw0b5_d2b)-v(xtile.xw0b5_d2))+0.1)
BHOLD1_w1b0 xtile.xw1b0_d1b xtile.xw1b0_d1 I=hold_gain*(2*d1_w1b0-1)*max(0, (2*d1_w1b0-1)*(v(xtile.xw1b0_d1b)-v(xtile.xw1b0_d1))+0.1)
BHOLD2_w1b0 xtile.xw1b0_d2b xtile.xw1b0_d2 I=hold_gain*(2*d2_w1b0-1)*max(0, (2*d2_w1b0-1)*(v(xtile.xw1b0_d2b)-v(xtile.xw1b0_d2))+0.1)
BHOLD1_w1b1 xtile.xw1b1_d1b xtile.xw1b1_d1 I=hold_gain*(2*d1_w1b1-1)*max(0, (2*d1_w1b1-1)*(v(xtile.xw1b1_d1b)-v(xtile.xw1b1_d1))+0.1)
BHOLD2_w1b1 xtile.xw1b1_d2b xtile.xw1b1_d2 I=hold_gain*(2*d2_w1b1-1)*max(0, (2*d2_w1b1-1)*(v(xtile.xw1b1_d2b)-v(xtile.xw1b1_d2))+0.1)
BHOLD1_w1b2 xtile.xw1b2_d1b xtile.xw1b2_d1 I=hold_gain*(2*d1_w1b2-1)*max(0, (2*d1_w1b2-1)*(v(xtile.xw1b2_d1b)-v(xtile.xw1b2_d1))+0.1)
BHOLD2_w1b2 xtile.xw1b2_d2b xtile.xw1b2_d2 I=hold_gain*(2*d2_w1b2-1)*max(0, (2*d2_w1b2-1)*(v(xtile.xw1b2_d2b)-v(xtile.xw1b2_d2))+0.1)
BHOLD1_w1b3 xtile.xw1b3_d1b xtile.xw1b3_d1 I=hold_gain*(2*d1_w1b3-1)*max(0, (2*d1_w1b3-1)*(v(xtile.xw1b3_d1b)-v(xtile.xw1b3_d1))+0.1)
BHOLD2_w1b3 xtile.xw1b3_d2b xtile.xw1b3_d2 I=hold_gain*(2*d2_w1b3-1)*max(0, (2*d2_w1b3-1)*(v(xtile.xw1b3_d2b)-v(xtile.xw1b3_d2))+0.1)
BHOLD1_w1b4 xtile.xw1b4_d1b xtile.xw1b4_d1 I=hold_gain*(2*d1_w1b4-1)*max(0, (2*d1_w1b4-1)*(v(xtile.xw1b4_d1b)-v(xtile.xw1b4_d1))+0.1)
BHOLD2_w1b4 xtile.xw1b4_d2b xtile.xw1b4_d2 I=hold_gain*(2*d2_w1b4-1)*max(0, (2*d2_w1b4-1)*(v(xtile.xw1b4_d2b)-v(xtile.xw1b4_d2))+0.1)
BHOLD1_w1b5 xtile.xw1b5_d1b xtile.xw1b5_d1 I=hold_gain*(2*d1_w1b5-1)*max(0, (2*d1_w1b5-1)*(v(xtile.xw1b5_d1b)-v(xtile.xw1b5_d1))+0.1)
BHOLD2_w1b5 xtile.xw1b5_d2b xtile.xw1b5_d2 I=hold_gain*(2*d2_w1b5-1)*max(0, (2*d2_w1b5-1)*(v(xtile.xw1b5_d2b)-v(xtile.xw1b5_d2))+0.1)

.control
set num_threads=1
option klu
op

* POWER FROM EVERY SOURCE
* A source at 0 V delivers no power, so VDD, the cells, the bit lines and RET are summed.
let power = supply*(-i(vdd) - i(vcell) - i(vbl) - i(vret))
let total_na = power/supply*1e9
let periphery_na = -i(vdd)*1e9
let cells_na = -i(vcell)*1e9
let bitlines_na = -i(vbl)*1e9
echo "periphery.leakage.total_na = $&total_na"
echo "periphery.leakage.periphery_na = $&periphery_na"
echo "periphery.leakage.cells_na = $&cells_na"
echo "periphery.leakage.bitlines_na = $&bitlines_na"
let vgnd0_mv = v(vgnd0)*1e3
let vgnd1_mv = v(vgnd1)*1e3
echo "periphery.leakage.vgnd0_mv = $&vgnd0_mv"
echo "periphery.leakage.vgnd1_mv = $&vgnd1_mv"

* STORAGE NODES AND HOLDING CURRENT
* A node is lost when it stands more than 10% of its word's swing (VGND to VDD) from its
* intended rail.
let lost = 0
let holding = 0
foreach w 0 1
  let floor = v(vgnd{$w})
  let swing = supply - floor
  foreach b 0 1 2 3 4 5
    foreach h 1 2
      let high = d{$h}_w{$w}b{$b}
      let node = v(xtile.xw{$w}b{$b}_d{$h})
      let bar = v(xtile.xw{$w}b{$b}_d{$h}b)
      if high > 0.5
        let up = node
        let down = bar
      else
        let up = bar
        let down = node
      end
      if up < supply - 0.1*swing
        let lost = lost + 1
      end
      if down > floor + 0.1*swing
        let lost = lost + 1
      end
      let current = abs(@bhold{$h}_w{$w}b{$b}[i])
      if current > holding
        let holding = current
      end
    end
  end
end
let holding_pa = holding*1e12
echo "periphery.leakage.holding_pa = $&holding_pa"
echo "periphery.lost_states = $&lost"
.endc
