* Half inverter of the store, written out for the generator's test: pull-up and pull-down on
* out with in as gate, and the access device from bl to out.
.subckt halfinv in out bl wl vdd vgnd vss
XPU out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPD out in vgnd vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XAX bl wl out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
