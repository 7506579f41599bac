.param tedge=50p tpre=1n tcycle=3n tsetup=0.2n thold=0.1n bits=12
.param tsearch={tpre+tsetup} trelease={tcycle-thold}
.csparam supply={vdd}
.csparam tpre={tpre}
.csparam tcycle={tcycle}
.csparam tsearch={tsearch}
.csparam trelease={trelease}
.csparam bits={bits}
.csparam k0={k0}
.csparam k1={k1}
.csparam k2={k2}
.csparam k3={k3}
.csparam k4={k4}
.csparam k5={k5}

* SUPPLIES AND STANDBY BIAS
* Every term has a supply of its own: precharge, sense, cells and bit lines.
VPRE vpre 0 {vdd}
VSENSE vsense 0 {vdd}
VCELL vcell 0 {vdd}
VBL bl 0 {vdd}
VSS vss 0 0
VGND0 vgnd0 0 0
VGND1 vgnd1 0 0
VWL wl 0 0

* PRECHARGE AND SENSE, ONE PER WORD
VPREB preb 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd} {tcycle} {vdd} {tcycle+tedge} 0
+ {tcycle+tpre} 0 {tcycle+tpre+tedge} {vdd})
XPRE0 ml0 preb vpre vpre sg13_lv_pmos w={wpre} l=0.13u ng=1 m=1
XSP0 miss0 ml0 vsense vsense sg13_lv_pmos w={wsp} l={lsp} ng=1 m=1
XSN0 miss0 ml0 vss vss sg13_lv_nmos w={wsn} l={lsn} ng=1 m=1
CMISS0 miss0 0 1f
XPRE1 ml1 preb vpre vpre sg13_lv_pmos w={wpre} l=0.13u ng=1 m=1
XSP1 miss1 ml1 vsense vsense sg13_lv_pmos w={wsp} l={lsp} ng=1 m=1
XSN1 miss1 ml1 vss vss sg13_lv_nmos w={wsn} l={lsn} ng=1 m=1
CMISS1 miss1 0 1f

* SEARCH LINES, TWO EVALUATE PHASES
.param t1={tsearch} t2={trelease} t3={tcycle+tsearch} t4={tcycle+trelease}
VSL0 sl0 0 PWL(0 0 {t1} 0 {t1+tedge} {k0*vdd} {t2} {k0*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {k0*vdd} {t4} {k0*vdd} {t4+tedge} 0)
VSLB0 slb0 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k0)*vdd} {t2} {(1-k0)*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {(1-k0)*vdd} {t4} {(1-k0)*vdd} {t4+tedge} 0)
VSL1 sl1 0 PWL(0 0 {t1} 0 {t1+tedge} {k1*vdd} {t2} {k1*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {k1*vdd} {t4} {k1*vdd} {t4+tedge} 0)
VSLB1 slb1 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k1)*vdd} {t2} {(1-k1)*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {(1-k1)*vdd} {t4} {(1-k1)*vdd} {t4+tedge} 0)
VSL2 sl2 0 PWL(0 0 {t1} 0 {t1+tedge} {k2*vdd} {t2} {k2*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {k2*vdd} {t4} {k2*vdd} {t4+tedge} 0)
VSLB2 slb2 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k2)*vdd} {t2} {(1-k2)*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {(1-k2)*vdd} {t4} {(1-k2)*vdd} {t4+tedge} 0)
VSL3 sl3 0 PWL(0 0 {t1} 0 {t1+tedge} {k3*vdd} {t2} {k3*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {k3*vdd} {t4} {k3*vdd} {t4+tedge} 0)
VSLB3 slb3 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k3)*vdd} {t2} {(1-k3)*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {(1-k3)*vdd} {t4} {(1-k3)*vdd} {t4+tedge} 0)
VSL4 sl4 0 PWL(0 0 {t1} 0 {t1+tedge} {k4*vdd} {t2} {k4*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {k4*vdd} {t4} {k4*vdd} {t4+tedge} 0)
VSLB4 slb4 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k4)*vdd} {t2} {(1-k4)*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {(1-k4)*vdd} {t4} {(1-k4)*vdd} {t4+tedge} 0)
VSL5 sl5 0 PWL(0 0 {t1} 0 {t1+tedge} {k5*vdd} {t2} {k5*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {k5*vdd} {t4} {k5*vdd} {t4+tedge} 0)
VSLB5 slb5 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k5)*vdd} {t2} {(1-k5)*vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {(1-k5)*vdd} {t4} {(1-k5)*vdd} {t4+tedge} 0)

* Both match lines start precharged, so the first cycle is the one-cycle window that
* never pays for the match line.
.ic v(ml0)={vdd} v(ml1)={vdd}

.control
set num_threads=1
option klu
let stop = 2*tcycle
tran 5p $&stop
let scale = supply*1e15/bits

* ENERGY OF EACH CYCLE
* An ideal input is charged with what it delivers from the start of its rise to the start of
* its fall, when a CMOS driver's pull-up would hold it at VDD. The charge it takes back on the
* falling edge is not credited.
foreach cycle 1 2
  let start = ($cycle - 1)*tcycle
  let stop = $cycle*tcycle
  let rise = start + tpre
  let search = start + tsearch
  let release = start + trelease

  meas tran qpre integ i(vpre) from=$&start to=$&stop
  meas tran qsense integ i(vsense) from=$&start to=$&stop
  meas tran qcell integ i(vcell) from=$&start to=$&stop
  meas tran qbl integ i(vbl) from=$&start to=$&stop
  meas tran qpreb integ i(vpreb) from=$&rise to=$&stop
  let qsl = 0
  foreach b 0 1 2 3 4 5
    meas tran qtrue integ i(vsl{$b}) from=$&search to=$&release
    meas tran qcomplement integ i(vslb{$b}) from=$&search to=$&release
    let qsl = qsl + k{$b}*qtrue + (1 - k{$b})*qcomplement
  end

  let ml = -qpre*scale
  let sl = -qsl*scale
  let sense = -qsense*scale
  let preb = -qpreb*scale
  let cells = -qcell*scale
  let bitlines = -qbl*scale
  let total = ml + sl + sense + preb + cells + bitlines
  echo "column.cycle{$cycle}.ml_fj_per_bit = $&ml"
  echo "column.cycle{$cycle}.sl_fj_per_bit = $&sl"
  echo "column.cycle{$cycle}.sense_fj_per_bit = $&sense"
  echo "column.cycle{$cycle}.preb_fj_per_bit = $&preb"
  echo "column.cycle{$cycle}.cells_fj_per_bit = $&cells"
  echo "column.cycle{$cycle}.bitlines_fj_per_bit = $&bitlines"
  echo "column.cycle{$cycle}.total_fj_per_bit = $&total"

  * Both words must miss, so both match lines are low at the end of evaluate.
  meas tran ml0_end find v(ml0) at=$&release
  meas tran ml1_end find v(ml1) at=$&release
  let missed = 0
  if ml0_end < 0.1*supply
    let missed = missed + 1
  end
  if ml1_end < 0.1*supply
    let missed = missed + 1
  end
  echo "column.cycle{$cycle}.missed_words = $&missed"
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
echo "column.lost_states = $&lost"
.endc
