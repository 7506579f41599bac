.param tedge=50p tpre=1n tsetup=0.2n tevaluate=2n tgap=0.8n
.param tsearch={tpre+tsetup} trelease={tsearch+tevaluate} tcycle={trelease+tgap}
.csparam supply={vdd}
.csparam tpre={tpre}
.csparam tedge={tedge}
.csparam tcycle={tcycle}
.csparam tsearch={tsearch}
.csparam trelease={trelease}
.csparam k0={k0}
.csparam k1={k1}
.csparam k2={k2}
.csparam k3={k3}
.csparam k4={k4}
.csparam k5={k5}

* SUPPLIES AND STANDBY BIAS
* The precharge cells, the drivers, the cells and the bit lines each have a supply of their own.
VPC vpc 0 {vdd}
VDRV vdrv 0 {vdd}
VCELL vcell 0 {vdd}
VBL bl 0 {vdd}
VSS vss 0 0
VGND0 vgnd0 0 0
VGND1 vgnd1 0 0
VWL wl 0 0

* PRECHARGE, KEEPER AND SENSE
VPREB preb 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd} {tcycle} {vdd} {tcycle+tedge} 0
+ {tcycle+tpre} 0 {tcycle+tpre+tedge} {vdd})
XPC0 ml0 preb miss0 vpc vss tincup_precharge
XPC1 ml1 preb miss1 vpc vss tincup_precharge
CMISS0 miss0 0 {cmiss}
CMISS1 miss1 0 {cmiss}

* ONE DRIVER PER COLUMN, TWO EVALUATE PHASES
* A zero-volt source between each driver output and its line reads the line charge.
.param t1={tsearch} t2={trelease} t3={tcycle+tsearch} t4={tcycle+trelease}
VEVAL eval 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd} {t4} {vdd}
+ {t4+tedge} 0)
VSM sm 0 0
VSK0 sk0 0 {k0*vdd}
VSK1 sk1 0 {k1*vdd}
VSK2 sk2 0 {k2*vdd}
VSK3 sk3 0 {k3*vdd}
VSK4 sk4 0 {k4*vdd}
VSK5 sk5 0 {k5*vdd}
XDRV0 eval sk0 sm out0 outb0 vdrv vss tincup_sldriver
XDRV1 eval sk1 sm out1 outb1 vdrv vss tincup_sldriver
XDRV2 eval sk2 sm out2 outb2 vdrv vss tincup_sldriver
XDRV3 eval sk3 sm out3 outb3 vdrv vss tincup_sldriver
XDRV4 eval sk4 sm out4 outb4 vdrv vss tincup_sldriver
XDRV5 eval sk5 sm out5 outb5 vdrv vss tincup_sldriver
VSL0 out0 sl0 0
VSLB0 outb0 slb0 0
VSL1 out1 sl1 0
VSLB1 outb1 slb1 0
VSL2 out2 sl2 0
VSLB2 outb2 slb2 0
VSL3 out3 sl3 0
VSLB3 outb3 slb3 0
VSL4 out4 sl4 0
VSLB4 outb4 slb4 0
VSL5 out5 sl5 0
VSLB5 outb5 slb5 0
XLOAD0 sl0 vss search_load words={words} cword={cword_sl0}
XLOADB0 slb0 vss search_load words={words} cword={cword_slb0}
XLOAD1 sl1 vss search_load words={words} cword={cword_sl1}
XLOADB1 slb1 vss search_load words={words} cword={cword_slb1}
XLOAD2 sl2 vss search_load words={words} cword={cword_sl2}
XLOADB2 slb2 vss search_load words={words} cword={cword_slb2}
XLOAD3 sl3 vss search_load words={words} cword={cword_sl3}
XLOADB3 slb3 vss search_load words={words} cword={cword_slb3}
XLOAD4 sl4 vss search_load words={words} cword={cword_sl4}
XLOADB4 slb4 vss search_load words={words} cword={cword_slb4}
XLOAD5 sl5 vss search_load words={words} cword={cword_sl5}
XLOADB5 slb5 vss search_load words={words} cword={cword_slb5}

.ic v(ml0)={vdd} v(ml1)={vdd}

.control
set num_threads=1
option klu
let stop = 2*tcycle
tran 10p $&stop

* ENERGY OF EACH CYCLE
* The precharge cells' charge up to EVAL is the match-line term, and the rest of the cycle is
* the sense and keeper term. An ideal input is charged with what it delivers from the start of
* its rise to the start of its fall, when a CMOS driver's pull-up would hold it at VDD. Each
* window opens one edge early, where the input is still flat, because ngspice loses part of the
* first step of an ideal edge when the window opens on it.
foreach cycle 1 2
  let start = ($cycle - 1)*tcycle
  let stop = $cycle*tcycle
  let rise = start + tpre - tedge
  let search = start + tsearch - tedge
  let release = start + trelease

  meas tran qml integ i(vpc) from=$&start to=$&search
  meas tran qsense integ i(vpc) from=$&search to=$&stop
  meas tran qdriver integ i(vdrv) from=$&start to=$&stop
  meas tran qcell integ i(vcell) from=$&start to=$&stop
  meas tran qbl integ i(vbl) from=$&start to=$&stop
  meas tran qpreb integ i(vpreb) from=$&rise to=$&stop
  meas tran qeval integ i(veval) from=$&search to=$&release
  let qline = 0
  foreach b 0 1 2 3 4 5
    meas tran qtrue integ i(vsl{$b}) from=$&search to=$&release
    meas tran qcomplement integ i(vslb{$b}) from=$&search to=$&release
    let qline = qline + k{$b}*qtrue + (1 - k{$b})*qcomplement
  end

  let ml = -qml*supply*1e15
  let sense = -qsense*supply*1e15
  let line = qline*supply*1e15
  let driver = -qdriver*supply*1e15 - line
  let preb = -qpreb*supply*1e15
  let eval = -qeval*supply*1e15
  let cells = -qcell*supply*1e15
  let bitlines = -qbl*supply*1e15
  echo "periphery.energy.cycle{$cycle}.ml_fj = $&ml"
  echo "periphery.energy.cycle{$cycle}.sense_fj = $&sense"
  echo "periphery.energy.cycle{$cycle}.line_fj = $&line"
  echo "periphery.energy.cycle{$cycle}.driver_fj = $&driver"
  echo "periphery.energy.cycle{$cycle}.preb_fj = $&preb"
  echo "periphery.energy.cycle{$cycle}.eval_fj = $&eval"
  echo "periphery.energy.cycle{$cycle}.cells_fj = $&cells"
  echo "periphery.energy.cycle{$cycle}.bitlines_fj = $&bitlines"

  * MATCH LINES AT THE END OF EVALUATE
  meas tran ml0_end find v(ml0) at=$&release
  meas tran ml1_end find v(ml1) at=$&release
  let missed = 0
  if ml0_end < 0.1*supply
    let missed = missed + 1
  end
  if ml1_end < 0.1*supply
    let missed = missed + 1
  end
  let kept = 0
  if ml0_end > 0.9*supply
    let kept = kept + 1
  end
  if ml1_end > 0.9*supply
    let kept = kept + 1
  end
  echo "periphery.energy.cycle{$cycle}.missed_words = $&missed"
  echo "periphery.energy.cycle{$cycle}.matched_words = $&kept"
end

* STORAGE NODES
let last = length(time) - 1
let lost = 0
foreach w 0 1
  foreach b 0 1 2 3 4 5
    foreach n d1 d1b d2 d2b
      let drift = abs(v(xtile.xw{$w}b{$b}_{$n})[last] - v(xtile.xw{$w}b{$b}_{$n})[0])
      if drift > 0.1*supply
        let lost = lost + 1
      end
    end
  end
end
echo "periphery.lost_states = $&lost"
.endc
