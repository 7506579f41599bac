.param tsearch=0.2n tedge=50p tstop=1.5n
.csparam supply={vdd}
.csparam tsearch={tsearch}
.csparam tstop={tstop}

* SUPPLIES AND STANDBY BIAS
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VSS vss 0 0
VBL bl 0 {vdd}
VWL wl 0 0

* FOOTER MAIN SWITCHES, ACTIVE
XFOOT0 vgnd0 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFOOT1 vgnd1 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* PRECHARGE AND SENSE
* The bench starts in the evaluate phase with both match lines precharged.
VPREB preb 0 {vdd}
XPRE0 ml0 preb vdd vdd sg13_lv_pmos w={wpre} l=0.13u ng=1 m=1
XSP0 miss0 ml0 vdd vdd sg13_lv_pmos w={wsp} l={lsp} ng=1 m=1
XSN0 miss0 ml0 vss vss sg13_lv_nmos w={wsn} l={lsn} ng=1 m=1
CMISS0 miss0 0 1f
XPRE1 ml1 preb vdd vdd sg13_lv_pmos w={wpre} l=0.13u ng=1 m=1
XSP1 miss1 ml1 vdd vdd sg13_lv_pmos w={wsp} l={lsp} ng=1 m=1
XSN1 miss1 ml1 vss vss sg13_lv_nmos w={wsn} l={lsn} ng=1 m=1
CMISS1 miss1 0 1f

* SEARCH LINES
VSL0 sl0 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {k0*vdd})
VSLB0 slb0 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {(1-k0)*vdd})
VSL1 sl1 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {k1*vdd})
VSLB1 slb1 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {(1-k1)*vdd})
VSL2 sl2 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {k2*vdd})
VSLB2 slb2 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {(1-k2)*vdd})
VSL3 sl3 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {k3*vdd})
VSLB3 slb3 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {(1-k3)*vdd})
VSL4 sl4 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {k4*vdd})
VSLB4 slb4 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {(1-k4)*vdd})
VSL5 sl5 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {k5*vdd})
VSLB5 slb5 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {(1-k5)*vdd})

.ic v(ml0)={vdd} v(ml1)={vdd}

.control
set num_threads=1
option klu
tran 5p $&tstop
let half = supply/2
let last = length(time) - 1

* PEAK OF EVERY '0' NODE
* A node is a '0' node when its .ic level is below half the supply.
foreach w 0 1
  let above_vss = -supply
  let above_vgnd = -supply
  foreach b 0 1 2 3 4 5
    foreach n d1 d1b d2 d2b
      let node = v(xtile.xw{$w}b{$b}_{$n})
      if node[0] < half
        let peak = vecmax(node)
        let peak_vgnd = vecmax(node - v(vgnd{$w}))
        if peak > above_vss
          let above_vss = peak
        end
        if peak_vgnd > above_vgnd
          let above_vgnd = peak_vgnd
        end
      end
    end
  end
  let bounce = vecmax(v(vgnd{$w}))
  let above_vss_mv = above_vss*1e3
  let above_vgnd_mv = above_vgnd*1e3
  let bounce_mv = bounce*1e3
  echo "column.kick.word{$w}.above_vss_mv = $&above_vss_mv"
  echo "column.kick.word{$w}.above_vgnd_mv = $&above_vgnd_mv"
  echo "column.kick.word{$w}.vgnd_mv = $&bounce_mv"
end

* Both words must miss, so that VGND carries the discharge.
let missed = 0
foreach w 0 1
  let ml_end = v(ml{$w})[last]
  if ml_end < 0.1*supply
    let missed = missed + 1
  end
end
echo "column.kick.missed_words = $&missed"

* STORAGE NODES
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
