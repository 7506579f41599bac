.param twl=0.5n tedge=50p tstop=3n
.csparam supply={vdd}
.csparam twl={twl}
.csparam tstop={tstop}

VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VML ml 0 {vdd}
VSL sl 0 0
VSLB slb 0 0
* D1 is written 0 over 1 and D2 1 over 0 in the same pulse
VBL1 bl1 0 0
VBL1B bl1b 0 {vdd}
VBL2 bl2 0 {vdd}
VBL2B bl2b 0 0
VWL wl 0 PWL(0 0 {twl} 0 {twl+tedge} {vdd})

X1 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
.ic v(x1.d1)={vdd} v(x1.d1b)=0 v(x1.d2)=0 v(x1.d2b)={vdd}

.control
set num_threads=1
tran 2p $&tstop
let window = tstop - twl
let zero = window
let one = window
meas tran twl_mid when v(wl)=supply/2 rise=1
meas tran t_zero when v(x1.d1)=v(x1.d1b) cross=1
meas tran t_one when v(x1.d2)=v(x1.d2b) cross=1
if t_zero > 0
  let zero = t_zero - twl_mid
end
if t_one > 0
  let one = t_one - twl_mid
end
let worst = zero
if one > zero
  let worst = one
end
let zero_ns = zero*1e9
let one_ns = one*1e9
let worst_ns = worst*1e9
echo "write.time_zero_ns = $&zero_ns"
echo "write.time_one_ns = $&one_ns"
echo "write.time_ns = $&worst_ns"
.endc
