.csparam supply={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VWL wl 0 {vdd}
* While w goes from 0 to 1, BL falls with BLB at vdd and the half flips to
* 0. BL then returns, and from w = 2 to 3 BLB falls and flips it back. The
* sweep carries the state from point to point, so each flip is at its DC
* trip level.
VW w 0 0
BBL bl 0 V='{vdd}*(1 - min(max(v(w), 0), 1) + min(max(v(w) - 1, 0), 1))'
BBLB blb 0 V='{vdd}*(1 - min(max(v(w) - 2, 0), 1))'

X1 bl blb wl vdd vgnd vss tripcell

.control
set num_threads=1
dc vw 0 3 0.5m
let trip_zero = 0
let trip_one = 0
meas dc bl_flip find v(bl) when v(x1.q)=v(x1.qb) cross=1
meas dc blb_flip find v(blb) when v(x1.q)=v(x1.qb) cross=2
if bl_flip > 0
  let trip_zero = bl_flip
end
if blb_flip > 0
  let trip_one = blb_flip
end
let trip_mv = 1e3*trip_zero
if trip_one < trip_zero
  let trip_mv = 1e3*trip_one
end
let zero_mv = 1e3*trip_zero
let one_mv = 1e3*trip_one
echo "write.trip_zero_mv = $&zero_mv"
echo "write.trip_one_mv = $&one_mv"
echo "write.trip_mv = $&trip_mv"
.endc
