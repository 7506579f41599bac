sizing known delay
.param vdd=1.2 key0=1 wpre=0.5u wsp=0.15u lsp=0.13u wsn=0.15u lsn=0.5u

* IDEAL STAND-INS
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
R1 d s 1g
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
R1 d s 1g
.ends
.subckt tincup_bit bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss
CD1 d1 vss 1f
CD1B d1b vss 1f
CD2 d2 vss 1f
CD2B d2b vss 1f
RD1 d1 vss 1t
RD1B d1b vss 1t
RD2 d2 vss 1t
RD2B d2b vss 1t
.ends

* MISS rises at 0.3 ns, before the search, falls at 0.9 ns and rises again
* at 1.4 ns. The search lines of the bench cross 50% at 1.225 ns, so the
* delay is 0.200 ns.
VMISS miss 0 PWL(0 0 0.3n 0 0.35n {vdd} 0.9n {vdd} 0.95n 0 1.4n 0 1.45n {vdd})

.include ../../sizing/segment6.spice
.end
