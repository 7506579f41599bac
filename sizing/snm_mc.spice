.csparam supply={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VBL bl 0 {vdd}
VWL wl 0 {vdd}
VS s 0 0
ESV sv 0 s 0 {vdd}

X1 sv wl bl vdd vgnd vss butterfly
X2 sv wl bl vdd vgnd vss butterfly
X3 sv wl bl vdd vgnd vss butterfly
X4 sv wl bl vdd vgnd vss butterfly
X5 sv wl bl vdd vgnd vss butterfly
X6 sv wl bl vdd vgnd vss butterfly
X7 sv wl bl vdd vgnd vss butterfly
X8 sv wl bl vdd vgnd vss butterfly
X9 sv wl bl vdd vgnd vss butterfly
X10 sv wl bl vdd vgnd vss butterfly
X11 sv wl bl vdd vgnd vss butterfly
X12 sv wl bl vdd vgnd vss butterfly
X13 sv wl bl vdd vgnd vss butterfly
X14 sv wl bl vdd vgnd vss butterfly
X15 sv wl bl vdd vgnd vss butterfly
X16 sv wl bl vdd vgnd vss butterfly
X17 sv wl bl vdd vgnd vss butterfly
X18 sv wl bl vdd vgnd vss butterfly
X19 sv wl bl vdd vgnd vss butterfly
X20 sv wl bl vdd vgnd vss butterfly

.control
set num_threads=1
dc vs -1 1 2m
let k = 0
foreach x x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20
  let k = k + 1
  let read_mv = 1e3*min(vecmax(v({$x}.counted)), vecmax(-v({$x}.counted)))
  echo "snm.read_mv.s$&k = $&read_mv"
end
.endc
