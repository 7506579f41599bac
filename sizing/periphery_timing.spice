.param tedge=50p tsearch=0.5n trelease=2.5n tstop=3.4n
.csparam supply={vdd}
.csparam tsearch={tsearch}
.csparam trelease={trelease}
.csparam tstop={tstop}
.csparam trials={trials}

* ONE DRIVER PER TRIAL
* The key and mask change from their old state (sk0, sm0) to the new one (sk1, sm1) a setup time
* before EVAL rises, and back a hold time after it falls, both between 50% points. The line
* that the new state selects is copied to sel and the other lines are folded into other.
.subckt trial eval vdd vss setup=1n hold=1n sk0=0 sk1=0 sm0=0 sm1=0 selsl=0 selslb=0
VSK sk vss PWL(0 {sk0*vdd} {tsearch-setup} {sk0*vdd} {tsearch-setup+tedge} {sk1*vdd}
+ {trelease+hold} {sk1*vdd} {trelease+hold+tedge} {sk0*vdd})
VSM sm vss PWL(0 {sm0*vdd} {tsearch-setup} {sm0*vdd} {tsearch-setup+tedge} {sm1*vdd}
+ {trelease+hold} {sm1*vdd} {trelease+hold+tedge} {sm0*vdd})
XDRV eval sk sm sl slb vdd vss tincup_sldriver
XLOAD sl vss search_load words={words} cword={cword_sl}
XLOADB slb vss search_load words={words} cword={cword_slb}
BSEL sel vss V=selsl*v(sl) + selslb*v(slb)
BOTHER other vss V=max((1-selsl)*v(sl), (1-selslb)*v(slb))
.ends

VDD vdd 0 {vdd}
VSS vss 0 0
VEVAL eval 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {vdd} {trelease} {vdd} {trelease+tedge} 0)

.include trials.spice

.control
set num_threads=1
option klu
tran 20p $&tstop
let half = supply/2
let high = 0.9*supply
meas tran eval_rise when v(eval)=half rise=1
meas tran eval_fall when v(eval)=half fall=1

* EVERY TRIAL
* A trial whose new state selects no line prints -1 for its crossings.
let index = 0
while index < trials
  set trial = xt$&index
  let other = v({$trial}.other)
  let selected = v({$trial}.sel)
  let other_mv = vecmax(other)*1e3
  let rise_ps = -1
  let fall_ps = -1
  if vecmax(selected) > high
    meas tran sel_rise when selected=high rise=1
    meas tran sel_fall when selected=high fall=1
    let rise_ps = (sel_rise - eval_rise)*1e12
    let fall_ps = (sel_fall - eval_fall)*1e12
  end
  echo "periphery.timing.t{$&index}.other_mv = $&other_mv"
  echo "periphery.timing.t{$&index}.rise_ps = $&rise_ps"
  echo "periphery.timing.t{$&index}.fall_ps = $&fall_ps"
  let index = index + 1
end

* This bench holds no storage node.
echo "periphery.lost_states = 0"
.endc
