.param tsearch=1.2n tedge=50p tstop=3.2n
.csparam supply={vdd}
.csparam tsearch={tsearch}
.csparam tstop={tstop}

* SUPPLIES AND STANDBY BIAS
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VSS vss 0 0
VBL bl 0 {vdd}
VWL wl 0 0

* FOOTERS
* Active mode in the gated segment. The ungated segment has VGND strapped to VSS.
VACT act 0 {vdd}
VRET ret 0 {vdd}
.if (gated == 1)
XF0 vgnd0 act ret vdd vss tincup_footer
XF1 vgnd1 act ret vdd vss tincup_footer
.else
VTIE0 vgnd0 vss 0
VTIE1 vgnd1 vss 0
.endif

* PRECHARGE, KEEPER AND SENSE
VPREB preb 0 PWL(0 0 1n 0 {1n+tedge} {vdd})
XPC0 ml0 preb miss0 vdd vss tincup_precharge
XPC1 ml1 preb miss1 vdd vss tincup_precharge
CMISS0 miss0 0 {cmiss}
CMISS1 miss1 0 {cmiss}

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
BSEARCH search 0 V=v(sl0)+v(slb0)

.ic v(ml0)=0 v(ml1)=0

.control
set num_threads=1
option klu
tran 5p $&tstop
let window = tstop - tsearch
let half = supply/2

* MISS OF WORD 0
* A miss that never comes prints the window as its delay.
let delay = window
meas tran tline when v(search)=half rise=1
meas tran tmiss when v(miss0)=half rise=1 td=$&tsearch
if tmiss > 0
  let delay = tmiss - tline
end

* WORD 1 MATCHES
meas tran word1_peak max v(miss1) from=$&tsearch to=$&tstop
let false_misses = 0
if word1_peak > half
  let false_misses = 1
end

* VGND OF WORD 0
meas tran vgnd_before find v(vgnd0) at=$&tsearch
meas tran vgnd_peak max v(vgnd0) from=$&tsearch to=$&tstop

* STORAGE NODES
* A node is lost when it ends more than 10% of the supply from where it started.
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

let delay_ns = delay*1e9
let before_mv = vgnd_before*1e3
let peak_mv = vgnd_peak*1e3
echo "footer.search.delay_ns = $&delay_ns"
echo "footer.search.false_misses = $&false_misses"
echo "footer.search.vgnd_before_mv = $&before_mv"
echo "footer.search.vgnd_peak_mv = $&peak_mv"
echo "footer.lost_states = $&lost"
.endc
