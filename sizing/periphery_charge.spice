.param tramp=1n tquiet=0.5n tup=0.5n tdown=2n tml=3n
.csparam supply={vdd}
.csparam tramp={tramp}
.csparam tquiet={tquiet}
.csparam tup={tup}
.csparam tml={tml}

* SUPPLIES AND STANDBY BIAS
* The tile is a copy without its capacitors and without periphery, so the charge is that of the
* bits' devices alone.
VCELL vcell 0 {vdd}
VSS vss 0 0
VGND0 vgnd0 0 0
VGND1 vgnd1 0 0
VBL bl 0 {vdd}
VWL wl 0 0

* FURTHER WORDS, GATES ONLY
XLOAD0 sl0 vss search_load words={words} cword=0
XLOADB0 slb0 vss search_load words={words} cword=0
XLOAD1 sl1 vss search_load words={words} cword=0
XLOADB1 slb1 vss search_load words={words} cword=0
XLOAD2 sl2 vss search_load words={words} cword=0
XLOADB2 slb2 vss search_load words={words} cword=0
XLOAD3 sl3 vss search_load words={words} cword=0
XLOADB3 slb3 vss search_load words={words} cword=0
XLOAD4 sl4 vss search_load words={words} cword=0
XLOADB4 slb4 vss search_load words={words} cword=0
XLOAD5 sl5 vss search_load words={words} cword=0
XLOADB5 slb5 vss search_load words={words} cword=0

* RAMPS
* The key's search lines ramp first with both match lines at 0 V, so a missing stack carries
* no current. They return to 0 V, and then both match lines ramp with every search line low.
VML0 ml0 0 PWL(0 0 {tml} 0 {tml+tramp} {vdd})
VML1 ml1 0 PWL(0 0 {tml} 0 {tml+tramp} {vdd})
VSL0 sl0 0 PWL(0 0 {tup} 0 {tup+tramp} {k0*vdd} {tdown} {k0*vdd} {tdown+tramp/2} 0)
VSLB0 slb0 0 PWL(0 0 {tup} 0 {tup+tramp} {(1-k0)*vdd} {tdown} {(1-k0)*vdd} {tdown+tramp/2} 0)
VSL1 sl1 0 PWL(0 0 {tup} 0 {tup+tramp} {k1*vdd} {tdown} {k1*vdd} {tdown+tramp/2} 0)
VSLB1 slb1 0 PWL(0 0 {tup} 0 {tup+tramp} {(1-k1)*vdd} {tdown} {(1-k1)*vdd} {tdown+tramp/2} 0)
VSL2 sl2 0 PWL(0 0 {tup} 0 {tup+tramp} {k2*vdd} {tdown} {k2*vdd} {tdown+tramp/2} 0)
VSLB2 slb2 0 PWL(0 0 {tup} 0 {tup+tramp} {(1-k2)*vdd} {tdown} {(1-k2)*vdd} {tdown+tramp/2} 0)
VSL3 sl3 0 PWL(0 0 {tup} 0 {tup+tramp} {k3*vdd} {tdown} {k3*vdd} {tdown+tramp/2} 0)
VSLB3 slb3 0 PWL(0 0 {tup} 0 {tup+tramp} {(1-k3)*vdd} {tdown} {(1-k3)*vdd} {tdown+tramp/2} 0)
VSL4 sl4 0 PWL(0 0 {tup} 0 {tup+tramp} {k4*vdd} {tdown} {k4*vdd} {tdown+tramp/2} 0)
VSLB4 slb4 0 PWL(0 0 {tup} 0 {tup+tramp} {(1-k4)*vdd} {tdown} {(1-k4)*vdd} {tdown+tramp/2} 0)
VSL5 sl5 0 PWL(0 0 {tup} 0 {tup+tramp} {k5*vdd} {tdown} {k5*vdd} {tdown+tramp/2} 0)
VSLB5 slb5 0 PWL(0 0 {tup} 0 {tup+tramp} {(1-k5)*vdd} {tdown} {(1-k5)*vdd} {tdown+tramp/2} 0)

.control
set num_threads=1
option klu
let stop = tml + tramp + tquiet
tran 10p $&stop

* The leakage over each ramp is taken as twice the charge of the quiet interval after it, which
* is half as long.
let ramp_end = tup + tramp
let quiet_end = ramp_end + tquiet
foreach line sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5
  meas tran qramp integ i(v{$line}) from=$&tup to=$&ramp_end
  meas tran qleak integ i(v{$line}) from=$&ramp_end to=$&quiet_end
  let cap_ff = -(qramp - 2*qleak)/supply*1e15
  echo "periphery.cap.{$line}_ff = $&cap_ff"
end
let ramp_end = tml + tramp
let quiet_end = ramp_end + tquiet
foreach line ml0 ml1
  meas tran qramp integ i(v{$line}) from=$&tml to=$&ramp_end
  meas tran qleak integ i(v{$line}) from=$&ramp_end to=$&quiet_end
  let cap_ff = -(qramp - 2*qleak)/supply*1e15
  echo "periphery.cap.{$line}_ff = $&cap_ff"
end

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
echo "periphery.lost_states = $&lost"
.endc
