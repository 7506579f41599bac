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
VBL1 bl1 0 0
VBL1B bl1b 0 {vdd}
VBL2 bl2 0 {vdd}
VBL2B bl2b 0 0
VWL wl 0 PWL(0 0 {twl} 0 {twl+tedge} {vdd})

X1 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X2 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X3 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X4 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X5 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X6 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X7 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X8 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X9 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X10 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X11 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X12 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X13 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X14 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X15 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X16 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X17 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X18 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X19 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
X20 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
.ic v(x1.d1)={vdd} v(x1.d1b)=0 v(x1.d2)=0 v(x1.d2b)={vdd}
.ic v(x2.d1)={vdd} v(x2.d1b)=0 v(x2.d2)=0 v(x2.d2b)={vdd}
.ic v(x3.d1)={vdd} v(x3.d1b)=0 v(x3.d2)=0 v(x3.d2b)={vdd}
.ic v(x4.d1)={vdd} v(x4.d1b)=0 v(x4.d2)=0 v(x4.d2b)={vdd}
.ic v(x5.d1)={vdd} v(x5.d1b)=0 v(x5.d2)=0 v(x5.d2b)={vdd}
.ic v(x6.d1)={vdd} v(x6.d1b)=0 v(x6.d2)=0 v(x6.d2b)={vdd}
.ic v(x7.d1)={vdd} v(x7.d1b)=0 v(x7.d2)=0 v(x7.d2b)={vdd}
.ic v(x8.d1)={vdd} v(x8.d1b)=0 v(x8.d2)=0 v(x8.d2b)={vdd}
.ic v(x9.d1)={vdd} v(x9.d1b)=0 v(x9.d2)=0 v(x9.d2b)={vdd}
.ic v(x10.d1)={vdd} v(x10.d1b)=0 v(x10.d2)=0 v(x10.d2b)={vdd}
.ic v(x11.d1)={vdd} v(x11.d1b)=0 v(x11.d2)=0 v(x11.d2b)={vdd}
.ic v(x12.d1)={vdd} v(x12.d1b)=0 v(x12.d2)=0 v(x12.d2b)={vdd}
.ic v(x13.d1)={vdd} v(x13.d1b)=0 v(x13.d2)=0 v(x13.d2b)={vdd}
.ic v(x14.d1)={vdd} v(x14.d1b)=0 v(x14.d2)=0 v(x14.d2b)={vdd}
.ic v(x15.d1)={vdd} v(x15.d1b)=0 v(x15.d2)=0 v(x15.d2b)={vdd}
.ic v(x16.d1)={vdd} v(x16.d1b)=0 v(x16.d2)=0 v(x16.d2b)={vdd}
.ic v(x17.d1)={vdd} v(x17.d1b)=0 v(x17.d2)=0 v(x17.d2b)={vdd}
.ic v(x18.d1)={vdd} v(x18.d1b)=0 v(x18.d2)=0 v(x18.d2b)={vdd}
.ic v(x19.d1)={vdd} v(x19.d1b)=0 v(x19.d2)=0 v(x19.d2b)={vdd}
.ic v(x20.d1)={vdd} v(x20.d1b)=0 v(x20.d2)=0 v(x20.d2b)={vdd}

.control
set num_threads=1
tran 2p $&tstop
let window = tstop - twl
meas tran twl_mid when v(wl)=supply/2 rise=1
let k = 0
foreach x x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20
  let k = k + 1
  let zero = window
  let one = window
  meas tran t_zero when v({$x}.d1)=v({$x}.d1b) cross=1
  meas tran t_one when v({$x}.d2)=v({$x}.d2b) cross=1
  if t_zero > 0
    let zero = t_zero - twl_mid
  end
  if t_one > 0
    let one = t_one - twl_mid
  end
  let worst = 1e9*zero
  if one > zero
    let worst = 1e9*one
  end
  echo "write.time_ns.s$&k = $&worst"
  let t_zero = 0
  let t_one = 0
end
.endc
