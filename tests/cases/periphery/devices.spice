* DEVICES OF KNOWN CAPACITANCE
* Each gate carries (1 + L/um) fF per um of width to the body and each drain 0.5 fF per um.
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
CG g b {1e-9*w*(1+l*1e6)}
CD d b {0.5e-9*w}
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
CG g b {1e-9*w*(1+l*1e6)}
CD d b {0.5e-9*w}
.ends
