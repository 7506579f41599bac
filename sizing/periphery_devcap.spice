.param tramp=1n tquiet=0.5n tstop={tramp+tquiet}
.csparam supply={vdd}
.csparam tramp={tramp}
.csparam tquiet={tquiet}
.csparam tstop={tstop}

* ONE-MICRON DEVICES
* Gates ramp with source, drain and body at their rail, drains ramp with the device off. Every
* device has a source of its own.
VDD vdd 0 {vdd}
VGN1 gn1 0 PWL(0 0 {tramp} {vdd})
VGN2 gn2 0 PWL(0 0 {tramp} {vdd})
VGP1 gp1 0 PWL(0 {vdd} {tramp} 0)
VGP2 gp2 0 PWL(0 {vdd} {tramp} 0)
VDN dn 0 PWL(0 0 {tramp} {vdd})
VDP dp 0 PWL(0 {vdd} {tramp} 0)
XGN1 0 gn1 0 0 sg13_lv_nmos w=1u l={l_short} ng=1 m=1
XGN2 0 gn2 0 0 sg13_lv_nmos w=1u l={l_long} ng=1 m=1
XGP1 vdd gp1 vdd vdd sg13_lv_pmos w=1u l={l_short} ng=1 m=1
XGP2 vdd gp2 vdd vdd sg13_lv_pmos w=1u l={l_long} ng=1 m=1
XDN dn 0 0 0 sg13_lv_nmos w=1u l={l_short} ng=1 m=1
XDP dp vdd vdd vdd sg13_lv_pmos w=1u l={l_short} ng=1 m=1

.control
set num_threads=1
tran 5p $&tstop

* CAPACITANCE PER MICRON OF WIDTH
* The charge over the ramp, less twice the leakage of the half-length quiet interval after it.
let quiet_end = tramp + tquiet
foreach source gn1 gn2 gp1 gp2 dn dp
  meas tran qramp integ i(v{$source}) from=0 to=$&tramp
  meas tran qleak integ i(v{$source}) from=$&tramp to=$&quiet_end
  let cap_ff = abs(qramp - 2*qleak)/supply*1e15
  echo "periphery.devcap.{$source}_ff = $&cap_ff"
end

* This bench holds no storage node.
echo "periphery.lost_states = 0"
.endc
