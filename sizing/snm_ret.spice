.csparam supply={vdd}

* RETENTION BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VBL bl 0 {vdd}
VWL wl 0 0
VS s 0 0

* The sweep must span VDD - VGND only. Past that, the inverter inputs leave
* the rails and the two curves part again at the sweep ends, which reads as
* a lobe of about VGND. Near collapse the curve ends part anyway (gate and
* junction currents pull the low output below VGND), so the gap at the ends
* is printed to show where the lobe can no longer be read.
BSV sv 0 V='v(s)*(v(vdd) - v(vgnd))'

XHOLD sv wl bl vdd vgnd vss butterfly

* VGND STEPS OF 20 mV
.control
set num_threads=1
let step = 0
let last = (1e3*supply - 100)/20
while step <= last
  let level = step*0.02
  alter vgnd dc = $&level
  dc vs -1 1 2m
  let hold_mv = 1e3*min(vecmax(v(xhold.counted)), vecmax(-v(xhold.counted)))
  let ends = length(v(xhold.side)) - 1
  let end_mv = 1e3*max(abs(v(xhold.side)[0]), abs(v(xhold.side)[ends]))
  let level_mv = step*20
  echo "retention.hold_mv.v$&level_mv = $&hold_mv"
  echo "retention.end_mv.v$&level_mv = $&end_mv"
  destroy all
  let step = step + 1
end
.endc
