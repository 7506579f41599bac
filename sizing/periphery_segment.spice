.param tedge=50p tpre=1n tsetup=0.2n tevaluate=2n tgap=0.8n
.param tsearch={tpre+tsetup} trelease={tsearch+tevaluate} tcycle={trelease+tgap} tstop={tcycle+0.2n}
.param setup=0.6n hold=1n
.csparam supply={vdd}
.csparam tpre={tpre}
.csparam tedge={tedge}
.csparam tsearch={tsearch}
.csparam trelease={trelease}
.csparam tcycle={tcycle}
.csparam tstop={tstop}
.csparam k0={k0}

* SUPPLIES AND STANDBY BIAS
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VSS vss 0 0
VGND0 vgnd0 0 0
VGND1 vgnd1 0 0
VBL bl 0 {vdd}
VWL wl 0 0

* PRECHARGE, KEEPER AND SENSE
* MISS carries the match gate's input and its short wire as cmiss.
VPREB preb 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd} {tcycle} {vdd} {tcycle+tedge} 0)
XPC0 ml0 preb miss0 vdd vss tincup_precharge
XPC1 ml1 preb miss1 vdd vss tincup_precharge
CMISS0 miss0 0 {cmiss}
CMISS1 miss1 0 {cmiss}

* BIT 0 THROUGH THE DRIVER
* SK changes from the complement of k0 to k0 a setup time before EVAL rises, and back a hold
* time after EVAL falls, both between 50% points. Both lines carry the further words.
VEVAL eval 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {vdd} {trelease} {vdd} {trelease+tedge} 0)
VSK sk 0 PWL(0 {(1-k0)*vdd} {tsearch-setup} {(1-k0)*vdd} {tsearch-setup+tedge} {k0*vdd}
+ {trelease+hold} {k0*vdd} {trelease+hold+tedge} {(1-k0)*vdd})
VSM sm 0 0
XDRV eval sk sm out0 outb0 vdd vss tincup_sldriver
VOUT0 out0 sl0 0
VOUTB0 outb0 slb0 0
XLOAD0 sl0 vss search_load words={words} cword={cword_sl0}
XLOADB0 slb0 vss search_load words={words} cword={cword_slb0}

* BITS 1 TO 5, IDEAL
.param t1={tsearch} t2={trelease}
VSL1 sl1 0 PWL(0 0 {t1} 0 {t1+tedge} {k1*vdd} {t2} {k1*vdd} {t2+tedge} 0)
VSLB1 slb1 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k1)*vdd} {t2} {(1-k1)*vdd} {t2+tedge} 0)
VSL2 sl2 0 PWL(0 0 {t1} 0 {t1+tedge} {k2*vdd} {t2} {k2*vdd} {t2+tedge} 0)
VSLB2 slb2 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k2)*vdd} {t2} {(1-k2)*vdd} {t2+tedge} 0)
VSL3 sl3 0 PWL(0 0 {t1} 0 {t1+tedge} {k3*vdd} {t2} {k3*vdd} {t2+tedge} 0)
VSLB3 slb3 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k3)*vdd} {t2} {(1-k3)*vdd} {t2+tedge} 0)
VSL4 sl4 0 PWL(0 0 {t1} 0 {t1+tedge} {k4*vdd} {t2} {k4*vdd} {t2+tedge} 0)
VSLB4 slb4 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k4)*vdd} {t2} {(1-k4)*vdd} {t2+tedge} 0)
VSL5 sl5 0 PWL(0 0 {t1} 0 {t1+tedge} {k5*vdd} {t2} {k5*vdd} {t2+tedge} 0)
VSLB5 slb5 0 PWL(0 0 {t1} 0 {t1+tedge} {(1-k5)*vdd} {t2} {(1-k5)*vdd} {t2+tedge} 0)

.ic v(ml0)=0 v(ml1)=0

.control
set num_threads=1
option klu
tran 10p $&tstop
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let window = trelease - tsearch
if k0 > 0.5
  let line = v(sl0)
else
  let line = v(slb0)
end

* PRECHARGE FROM 0 V
* A line that never gets there prints the whole phase.
meas tran ml_precharged find v(ml0) at=$&tpre
let full = 0.98*supply
let precharge = tpre
if vecmax(v(ml0)) > full
  meas tran tfull when v(ml0)=full rise=1
  let precharge = tfull
end

* EDGES OF THE DRIVEN LINE
* A line still above 10% at the end of the run prints the time left after EVAL falls, and
* line_low tells it apart.
meas tran teval when v(eval)=half rise=1
meas tran teval_fall when v(eval)=half fall=1
let from_eval = window
let rise = window
let down = tstop - teval_fall
let line_low = 0
if vecmax(line) > high
  meas tran tline when line=half rise=1
  meas tran tlow when line=low rise=1
  meas tran thigh when line=high rise=1
  let from_eval = tline - teval
  let rise = thigh - tlow
  if line[length(line) - 1] < low
    meas tran tdown when line=low fall=1
    let down = tdown - teval_fall
    let line_low = 1
  end
end

* MISS OF EITHER WORD
* Word 0 must miss while EVAL is high, and a miss that never comes prints the EVAL window as its
* delay. Word 1 must stay matched from PREB rising to PREB falling.
let evaluate_start = tpre + tedge
let evaluate_end = trelease + tedge/2
meas tran peak0 max v(miss0) from=$&tsearch to=$&evaluate_end
meas tran peak1 max v(miss1) from=$&evaluate_start to=$&tcycle
let missed0 = peak0 gt half
let missed1 = peak1 gt half
let miss_from_eval = window
let miss_from_line = window
if missed0
  meas tran tmiss when v(miss0)=half rise=1 td=$&tsearch
  let miss_from_eval = tmiss - teval
  if vecmax(line) > high
    let miss_from_line = tmiss - tline
  end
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

let miss_from_eval_ns = miss_from_eval*1e9
let miss_from_line_ns = miss_from_line*1e9
let line_delay_ps = from_eval*1e12
let line_rise_ps = rise*1e12
let line_down_ps = down*1e12
let precharge_ns = precharge*1e9
let ml_fraction = ml_precharged/supply
echo "periphery.segment.from_eval_ns = $&miss_from_eval_ns"
echo "periphery.segment.from_line_ns = $&miss_from_line_ns"
echo "periphery.segment.line_delay_ps = $&line_delay_ps"
echo "periphery.segment.line_rise_ps = $&line_rise_ps"
echo "periphery.segment.line_down_ps = $&line_down_ps"
echo "periphery.segment.line_low = $&line_low"
echo "periphery.segment.precharge_ns = $&precharge_ns"
echo "periphery.segment.ml_precharged = $&ml_fraction"
echo "periphery.segment.word0_missed = $&missed0"
echo "periphery.segment.word1_missed = $&missed1"
echo "periphery.lost_states = $&lost"
.endc
