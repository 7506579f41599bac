.param vdd=1.2 tedge=50p
.param tflip=0.5n twrite=0.7n thold=1.2n tidle=1.3n
.param tprecharge=1.6n tsearch=1.7n tevaluate=2n
.csparam tsample={tsearch+tevaluate}

* ONE CASE
* Each case writes the complement of its value first and then the value, so
* every storage node must flip once in the write path before the search.
.subckt encoding_case vdd params: d1=0 d2=0 sl=0 slb=0
VGND vgnd 0 0
VWL wl 0 PWL(0 {vdd} {tflip} {vdd} {tflip+tedge} 0 {twrite} 0 {twrite+tedge} {vdd}
+ {thold} {vdd} {thold+tedge} 0)
VBL1 bl1 0 PWL(0 {(1-d1)*vdd} {tflip+tedge} {(1-d1)*vdd} {tflip+2*tedge} {d1*vdd}
+ {tidle} {d1*vdd} {tidle+tedge} {vdd})
VBL1B bl1b 0 PWL(0 {d1*vdd} {tflip+tedge} {d1*vdd} {tflip+2*tedge} {(1-d1)*vdd}
+ {tidle} {(1-d1)*vdd} {tidle+tedge} {vdd})
VBL2 bl2 0 PWL(0 {(1-d2)*vdd} {tflip+tedge} {(1-d2)*vdd} {tflip+2*tedge} {d2*vdd}
+ {tidle} {d2*vdd} {tidle+tedge} {vdd})
VBL2B bl2b 0 PWL(0 {d2*vdd} {tflip+tedge} {d2*vdd} {tflip+2*tedge} {(1-d2)*vdd}
+ {tidle} {(1-d2)*vdd} {tidle+tedge} {vdd})

VPREB preb 0 PWL(0 0 {tprecharge} 0 {tprecharge+tedge} {vdd})
XPRE ml preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* The load stands in for the other five bits of a segment. A lone bit leaves
* ML so light that the rising PREB lifts it well above VDD.
CML ml 0 3f

VSL sl 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {sl*vdd})
VSLB slb 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {slb*vdd})

XBIT bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd 0 tincup_bit
.ends

VDD vdd 0 {vdd}

* STORED VALUE AGAINST KEY
Xs0_k0 vdd encoding_case d1=0 d2=1 sl=0 slb=1
Xs0_k1 vdd encoding_case d1=0 d2=1 sl=1 slb=0
Xs0_kmasked vdd encoding_case d1=0 d2=1 sl=0 slb=0
Xs1_k0 vdd encoding_case d1=1 d2=0 sl=0 slb=1
Xs1_k1 vdd encoding_case d1=1 d2=0 sl=1 slb=0
Xs1_kmasked vdd encoding_case d1=1 d2=0 sl=0 slb=0
Xsx_k0 vdd encoding_case d1=0 d2=0 sl=0 slb=1
Xsx_k1 vdd encoding_case d1=0 d2=0 sl=1 slb=0
Xsx_kmasked vdd encoding_case d1=0 d2=0 sl=0 slb=0
Xsinvalid_k0 vdd encoding_case d1=1 d2=1 sl=0 slb=1
Xsinvalid_k1 vdd encoding_case d1=1 d2=1 sl=1 slb=0
Xsinvalid_kmasked vdd encoding_case d1=1 d2=1 sl=0 slb=0

.control
set num_threads=1
tran 5p $&tsample
let last = length(time) - 1
foreach case s0_k0 s0_k1 s0_kmasked s1_k0 s1_k1 s1_kmasked sx_k0 sx_k1 sx_kmasked
+ sinvalid_k0 sinvalid_k1 sinvalid_kmasked
  let ml = v(x{$case}.ml)[last]
  let sl = v(x{$case}.sl)[last]
  let slb = v(x{$case}.slb)[last]
  let d1 = v(x{$case}.xbit.d1)[last]
  let d1b = v(x{$case}.xbit.d1b)[last]
  let d2 = v(x{$case}.xbit.d2)[last]
  let d2b = v(x{$case}.xbit.d2b)[last]
  echo "encoding.ml_{$case} = $&ml"
  echo "encoding.sl_{$case} = $&sl"
  echo "encoding.slb_{$case} = $&slb"
  echo "encoding.d1_{$case} = $&d1"
  echo "encoding.d1b_{$case} = $&d1b"
  echo "encoding.d2_{$case} = $&d2"
  echo "encoding.d2b_{$case} = $&d2b"
end
.endc
