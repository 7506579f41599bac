.param tramp=1n
.csparam supply={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VBL bl 0 {vdd}
VWL wl 0 0

* ML ramps with the search lines low, then every SL ramps with ML at vdd.
* Every bit stores d1, d2, and d2 must be 0 so the SL ramp cannot discharge
* ML.
VML ml 0 PWL(0 0 0.5n 0 {0.5n+tramp} {vdd})
VSL sl 0 PWL(0 0 2n 0 {2n+tramp} {vdd})
VSLB slb 0 0

X0 bl bl bl bl wl sl slb ml vdd vgnd vss tincup_bit
X1 bl bl bl bl wl sl slb ml vdd vgnd vss tincup_bit
X2 bl bl bl bl wl sl slb ml vdd vgnd vss tincup_bit
X3 bl bl bl bl wl sl slb ml vdd vgnd vss tincup_bit
X4 bl bl bl bl wl sl slb ml vdd vgnd vss tincup_bit
X5 bl bl bl bl wl sl slb ml vdd vgnd vss tincup_bit

.ic v(x0.d1)={d1*vdd} v(x0.d1b)={(1-d1)*vdd} v(x0.d2)={d2*vdd} v(x0.d2b)={(1-d2)*vdd}
.ic v(x1.d1)={d1*vdd} v(x1.d1b)={(1-d1)*vdd} v(x1.d2)={d2*vdd} v(x1.d2b)={(1-d2)*vdd}
.ic v(x2.d1)={d1*vdd} v(x2.d1b)={(1-d1)*vdd} v(x2.d2)={d2*vdd} v(x2.d2b)={(1-d2)*vdd}
.ic v(x3.d1)={d1*vdd} v(x3.d1b)={(1-d1)*vdd} v(x3.d2)={d2*vdd} v(x3.d2b)={(1-d2)*vdd}
.ic v(x4.d1)={d1*vdd} v(x4.d1b)={(1-d1)*vdd} v(x4.d2)={d2*vdd} v(x4.d2b)={(1-d2)*vdd}
.ic v(x5.d1)={d1*vdd} v(x5.d1b)={(1-d1)*vdd} v(x5.d2)={d2*vdd} v(x5.d2b)={(1-d2)*vdd}

.control
set num_threads=1
tran 5p 3.5n

* The leakage over each 1 ns ramp is taken as twice the charge of the
* 0.5 ns quiet interval after it.
meas tran qml integ i(vml) from=0.5n to=1.5n
meas tran qml_leak integ i(vml) from=1.5n to=2n
meas tran qsl integ i(vsl) from=2n to=3n
meas tran qsl_leak integ i(vsl) from=3n to=3.5n
let cml = -(qml - 2*qml_leak)/supply/6
let csl = -(qsl - 2*qsl_leak)/supply/6
let cml_ff = cml*1e15
let csl_ff = csl*1e15
let eml_fj = cml*supply*supply*1e15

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

echo "cap.ml_ff_per_bit = $&cml_ff"
echo "cap.sl_ff_per_bit = $&csl_ff"
echo "cap.ml_energy_fj_per_bit = $&eml_fj"
echo "cap.lost_states = $&lost"
.endc
