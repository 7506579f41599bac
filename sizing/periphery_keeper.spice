.param tedge=50p tpre=0.3n tsearch=0.5n tquiet=0.3n tstep=1.2n tsettle=0.8n thold=100n
.param tstop={tpre+thold}
.csparam supply={vdd}
.csparam tsearch={tsearch}
.csparam tquiet={tquiet}
.csparam tstep={tstep}
.csparam tsettle={tsettle}
.csparam tpre={tpre}
.csparam tedge={tedge}
.csparam tstop={tstop}
.csparam level={level}

* SUPPLIES AND STANDBY BIAS
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VSS vss 0 0
VGND0 vgnd0 0 0
VGND1 vgnd1 0 0
VBL bl 0 {vdd}
VWL wl 0 0

* WORD 0, MATCH LINE HELD BY A SOURCE
* The source holds ML at VDD through the search edge, then at the hold level. The precharge
* cell stays off and feeds ML through a zero-volt source, so its keeper current is read apart.
VPREB0 preb0 0 {vdd}
VML0 ml0 0 PWL(0 {vdd} {tstep} {vdd} {tstep+0.1n} {level*vdd})
VKEEPER0 cell0 ml0 0
XPC0 cell0 preb0 miss0 vdd vss tincup_precharge
CMISS0 miss0 0 {cmiss}

* WORD 1, MATCH LINE HELD BY ITS KEEPER
* Word 1 is precharged once and then evaluates until the end of the run.
VPREB1 preb1 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd})
XPC1 ml1 preb1 miss1 vdd vss tincup_precharge
CMISS1 miss1 0 {cmiss}

* CANDIDATE KEEPERS
* Each sees word 0's ML and MISS through a copy and has a source of its own.
EML ml_copy 0 ml0 0 1
EMISS miss_copy 0 miss0 0 1
VCAND1 cand1 ml_copy 0
VCAND2 cand2 ml_copy 0
VCAND3 cand3 ml_copy 0
XCAND1 cand1 miss_copy vdd vdd sg13_lv_pmos w={w_keeper} l={l_candidate1} ng=1 m=1
XCAND2 cand2 miss_copy vdd vdd sg13_lv_pmos w={w_keeper} l={l_candidate2} ng=1 m=1
XCAND3 cand3 miss_copy vdd vdd sg13_lv_pmos w={w_keeper} l={l_candidate3} ng=1 m=1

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

.ic v(ml1)=0

.control
set num_threads=1
option klu
tran 20p $&tstop

* CURRENTS INTO WORD 0'S MATCH LINE
* The stacks draw what the source and the cell deliver together.
let stacks = -i(vml0) + i(vkeeper0)

* COUPLING CHARGE OF THE RISING LINES
* The charge over the edge, less the leakage after it, is what the lines took from ML. A
* positive figure is a loss.
let edge_start = tsearch - 50p
let edge_end = tsearch + tquiet
let quiet_end = edge_end + tquiet
meas tran qedge integ stacks from=$&edge_start to=$&edge_end
meas tran qquiet integ stacks from=$&edge_end to=$&quiet_end
let couple_fc = (qedge - qquiet*(edge_end - edge_start)/tquiet)*1e15
let leak_vdd_na = qquiet/tquiet*1e9

* LEAKAGE AND KEEPER CURRENT AT THE HOLD LEVEL
let hold_start = tstep + tsettle
let hold_end = hold_start + tquiet
meas tran qleak integ stacks from=$&hold_start to=$&hold_end
meas tran qkeeper integ i(vkeeper0) from=$&hold_start to=$&hold_end
meas tran qcand1 integ i(vcand1) from=$&hold_start to=$&hold_end
meas tran qcand2 integ i(vcand2) from=$&hold_start to=$&hold_end
meas tran qcand3 integ i(vcand3) from=$&hold_start to=$&hold_end
let leak_na = qleak/tquiet*1e9
let keeper_na = qkeeper/tquiet*1e9
let cand1_na = qcand1/tquiet*1e9
let cand2_na = qcand2/tquiet*1e9
let cand3_na = qcand3/tquiet*1e9
meas tran miss_level find v(miss0) at=$&hold_end
let miss_mv = miss_level*1e3

* WORD 1 OVER THE WHOLE EVALUATE PHASE
let evaluate = tpre + tedge
meas tran ml1_min min v(ml1) from=$&evaluate to=$&tstop
meas tran ml1_end find v(ml1) at=$&tstop
meas tran miss1_peak max v(miss1) from=$&evaluate to=$&tstop
let ml1_min_fraction = ml1_min/supply
let ml1_end_fraction = ml1_end/supply
let miss1_peak_fraction = miss1_peak/supply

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

echo "periphery.keeper.couple_fc = $&couple_fc"
echo "periphery.keeper.leak_vdd_na = $&leak_vdd_na"
echo "periphery.keeper.leak_na = $&leak_na"
echo "periphery.keeper.keeper_na = $&keeper_na"
echo "periphery.keeper.candidate1_na = $&cand1_na"
echo "periphery.keeper.candidate2_na = $&cand2_na"
echo "periphery.keeper.candidate3_na = $&cand3_na"
echo "periphery.keeper.miss_mv = $&miss_mv"
echo "periphery.keeper.hold_ml_min = $&ml1_min_fraction"
echo "periphery.keeper.hold_ml_end = $&ml1_end_fraction"
echo "periphery.keeper.hold_miss_peak = $&miss1_peak_fraction"
echo "periphery.lost_states = $&lost"
.endc
