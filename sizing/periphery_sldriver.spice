* Schematic-level stand-in for the extracted cell, with the sizes of tincup.floorplan.SIZES.
.subckt tincup_sldriver EVAL SK SM SL SLB VDD VSS
* key and mask inverters
XKEYP SKB SK VDD VDD sg13_lv_pmos w={w_inverter_p} l={l_inverter_p} ng=1 m=1
XKEYN SKB SK VSS VSS sg13_lv_nmos w={w_inverter_n} l={l_inverter_n} ng=1 m=1
XMASKP SMB SM VDD VDD sg13_lv_pmos w={w_inverter_p} l={l_inverter_p} ng=1 m=1
XMASKN SMB SM VSS VSS sg13_lv_nmos w={w_inverter_n} l={l_inverter_n} ng=1 m=1

* true line: NAND3(EVAL, SK, SMB) and output inverter
* The stacks are in the order of xschem/tincup_sldriver.sch, with EVAL at the foot.
XTRUEP1 TRUEB EVAL VDD VDD sg13_lv_pmos w={w_nand_p} l={l_nand_p} ng=1 m=1
XTRUEP2 TRUEB SK VDD VDD sg13_lv_pmos w={w_nand_p} l={l_nand_p} ng=1 m=1
XTRUEP3 TRUEB SMB VDD VDD sg13_lv_pmos w={w_nand_p} l={l_nand_p} ng=1 m=1
XTRUEN1 TRUEB SK TRUE1 VSS sg13_lv_nmos w={w_nand_n} l={l_nand_n} ng=1 m=1
XTRUEN2 TRUE1 SMB TRUE2 VSS sg13_lv_nmos w={w_nand_n} l={l_nand_n} ng=1 m=1
XTRUEN3 TRUE2 EVAL VSS VSS sg13_lv_nmos w={w_nand_n} l={l_nand_n} ng=1 m=1
XSLP SL TRUEB VDD VDD sg13_lv_pmos w={w_driver_p} l={l_driver_p} ng=1 m=1
XSLN SL TRUEB VSS VSS sg13_lv_nmos w={w_driver_n} l={l_driver_n} ng=1 m=1

* complement line: NAND3(EVAL, SKB, SMB) and output inverter
XCOMPP1 COMPB EVAL VDD VDD sg13_lv_pmos w={w_nand_p} l={l_nand_p} ng=1 m=1
XCOMPP2 COMPB SKB VDD VDD sg13_lv_pmos w={w_nand_p} l={l_nand_p} ng=1 m=1
XCOMPP3 COMPB SMB VDD VDD sg13_lv_pmos w={w_nand_p} l={l_nand_p} ng=1 m=1
XCOMPN1 COMPB SMB COMP1 VSS sg13_lv_nmos w={w_nand_n} l={l_nand_n} ng=1 m=1
XCOMPN2 COMP1 SKB COMP2 VSS sg13_lv_nmos w={w_nand_n} l={l_nand_n} ng=1 m=1
XCOMPN3 COMP2 EVAL VSS VSS sg13_lv_nmos w={w_nand_n} l={l_nand_n} ng=1 m=1
XSLBP SLB COMPB VDD VDD sg13_lv_pmos w={w_driver_p} l={l_driver_p} ng=1 m=1
XSLBN SLB COMPB VSS VSS sg13_lv_nmos w={w_driver_n} l={l_driver_n} ng=1 m=1
.ends
