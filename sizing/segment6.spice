.param tsearch=1.2n tedge=50p tstop=3.2n
* vdd is also a node, so the control block reads the supply as supply
.csparam supply={vdd}
.csparam tsearch={tsearch}
.csparam tstop={tstop}

* SUPPLIES AND STANDBY BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VBL bl 0 {vdd}
VWL wl 0 0

* PRECHARGE AND SENSE
VPREB preb 0 PWL(0 0 1n 0 {1n+tedge} {vdd})
XPRE ml preb vdd vdd sg13_lv_pmos w={wpre} l=0.13u ng=1 m=1
XSP miss ml vdd vdd sg13_lv_pmos w={wsp} l={lsp} ng=1 m=1
XSN miss ml vss vss sg13_lv_nmos w={wsn} l={lsn} ng=1 m=1
CMISS miss 0 1f

* SEARCH LINES
* Bit 0 stores the complement of key0 and misses, through pair B for key0=1
* and pair A for key0=0. Bits 1 to 4 match with a data device on.
VSL0 sl0 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {key0*vdd})
VSLB0 slb0 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {(1-key0)*vdd})
VSL1 sl1 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {vdd})
VSLB1 slb1 0 0
VSL2 sl2 0 0
VSLB2 slb2 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {vdd})
VSL3 sl3 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {vdd})
VSLB3 slb3 0 0
VSL4 sl4 0 0
VSLB4 slb4 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {vdd})
VSL5 sl5 0 PWL(0 0 {tsearch} 0 {tsearch+tedge} {vdd})
VSLB5 slb5 0 0
BSEARCH search 0 V=v(sl0)+v(slb0)

* BITS
X0 bl bl bl bl wl sl0 slb0 ml vdd vgnd vss tincup_bit
X1 bl bl bl bl wl sl1 slb1 ml vdd vgnd vss tincup_bit
X2 bl bl bl bl wl sl2 slb2 ml vdd vgnd vss tincup_bit
X3 bl bl bl bl wl sl3 slb3 ml vdd vgnd vss tincup_bit
X4 bl bl bl bl wl sl4 slb4 ml vdd vgnd vss tincup_bit
X5 bl bl bl bl wl sl5 slb5 ml vdd vgnd vss tincup_bit

* STORED VALUES (bit 0 per key0, 1, 0, 1, 0, X)
.ic v(x0.d1)={(1-key0)*vdd} v(x0.d1b)={key0*vdd} v(x0.d2)={key0*vdd} v(x0.d2b)={(1-key0)*vdd}
.ic v(x1.d1)={vdd} v(x1.d1b)=0 v(x1.d2)=0 v(x1.d2b)={vdd}
.ic v(x2.d1)=0 v(x2.d1b)={vdd} v(x2.d2)={vdd} v(x2.d2b)=0
.ic v(x3.d1)={vdd} v(x3.d1b)=0 v(x3.d2)=0 v(x3.d2b)={vdd}
.ic v(x4.d1)=0 v(x4.d1b)={vdd} v(x4.d2)={vdd} v(x4.d2b)=0
.ic v(x5.d1)=0 v(x5.d1b)={vdd} v(x5.d2)=0 v(x5.d2b)={vdd}
.ic v(ml)=0

.control
set num_threads=1
tran 5p $&tstop
let window = tstop - tsearch
let half = supply/2

let delay = window
meas tran tmiss when v(miss)=half rise=1 td=$&tsearch
meas tran tedge when v(search)=half rise=1
if tmiss > 0
  let delay = tmiss - tedge
end

meas tran ml_precharged find v(ml) at=1n
let last = length(time) - 1
let lost = 0
foreach b x0 x1 x2 x3 x4 x5
  foreach n d1 d1b d2 d2b
    let drift = abs(v({$b}.{$n})[last] - v({$b}.{$n})[0])
    if drift > 0.1*supply
      let lost = lost + 1
    end
  end
end

let delay_ns = delay*1e9
let ml_v = ml_precharged
echo "segment.delay_ns = $&delay_ns"
echo "segment.ml_precharged_v = $&ml_v"
echo "segment.lost_states = $&lost"
.endc
