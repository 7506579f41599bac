.param tsearch=1.2n tedge=50p tstop=3.2n
.csparam supply={vdd}
.csparam tsearch={tsearch}
.csparam tstop={tstop}

* SUPPLIES AND STANDBY BIAS
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VSS vss 0 0
VGND0 vgnd0 0 0
VGND1 vgnd1 0 0
VBL bl 0 {vdd}
VWL wl 0 0

* PRECHARGE AND SENSE
* Each word has its own precharge supply, so word 0's precharge charge is read alone.
VPRE0 vpre0 0 {vdd}
VPRE1 vpre1 0 {vdd}
VPREB preb 0 PWL(0 0 1n 0 {1n+tedge} {vdd})
XPRE0 ml0 preb vpre0 vpre0 sg13_lv_pmos w={wpre} l=0.13u ng=1 m=1
XSP0 miss0 ml0 vdd vdd sg13_lv_pmos w={wsp} l={lsp} ng=1 m=1
XSN0 miss0 ml0 vss vss sg13_lv_nmos w={wsn} l={lsn} ng=1 m=1
CMISS0 miss0 0 1f
XPRE1 ml1 preb vpre1 vpre1 sg13_lv_pmos w={wpre} l=0.13u ng=1 m=1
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
BSEARCH search 0 V=v(sl0)+v(slb0)

.ic v(ml0)=0 v(ml1)=0

.control
set num_threads=1
option klu
tran 5p $&tstop
let window = tstop - tsearch
let half = supply/2

* ONE-BIT-MISS DELAY OF WORD 0
let delay = window
meas tran tmiss when v(miss0)=half rise=1 td=$&tsearch
meas tran tedge when v(search)=half rise=1
if tmiss > 0
  let delay = tmiss - tedge
end

* WORD 1 MATCHES
meas tran word1_peak max v(miss1) from=$&tsearch to=$&tstop
let false_misses = 0
if word1_peak > half
  let false_misses = 1
end

* PRECHARGE CHARGE OF WORD 0 FROM 0 V
meas tran qpre integ i(vpre0) from=0 to=$&tsearch
let eml = -qpre*supply/6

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

let delay_ns = delay*1e9
let eml_fj = eml*1e15
echo "column.delay_ns = $&delay_ns"
echo "column.ml_energy_fj_per_bit = $&eml_fj"
echo "column.false_misses = $&false_misses"
echo "column.lost_states = $&lost"
.endc
