* IDEAL STAND-INS
* A switch closes when its gate is 0.6 V past its body, so it conducts either way and draws
* no gate charge.
.model gate_switch sw vt=0.6 vh=0.01 ron=1k roff=1t
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0
S1 d s g b gate_switch
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0
S1 d s b g gate_switch
.ends
