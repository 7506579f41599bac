* tincup_sldriver in the form of build/pex
.subckt tincup_sldriver EVAL SK SM SL SLB VDD VSS
X$1 SKB SK VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07
X$2 SKB SK VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$3 SMB SM VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07
X$4 SMB SM VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$5 TRUEB EVAL VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07
X$6 TRUEB SK VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07
X$7 TRUEB SMB VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07
X$8 TRUEB EVAL TRUE1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$9 TRUE1 SK TRUE2 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$10 TRUE2 SMB VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$11 SL TRUEB VDD VDD sg13_lv_pmos w=8e-07 l=1.3e-07
X$12 SL TRUEB VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07
X$13 COMPB EVAL VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07
X$14 COMPB SKB VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07
X$15 COMPB SMB VDD VDD sg13_lv_pmos w=1.5e-07 l=1.3e-07
X$16 COMPB EVAL COMP1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$17 COMP1 SKB COMP2 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$18 COMP2 SMB VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
X$19 SLB COMPB VDD VDD sg13_lv_pmos w=8e-07 l=1.3e-07
X$20 SLB COMPB VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07
Cext_1 SL VSS 0.4f
Cext_2 TRUEB VSS 0.3f
Cext_3 EVAL VSS 0.6f
.ends
