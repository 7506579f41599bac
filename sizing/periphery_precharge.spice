* Schematic-level stand-in for the extracted cell, with the sizes of tincup.floorplan.SIZES.
.subckt tincup_precharge ML PREB MISS VDD VSS
XPRECHARGE ML PREB VDD VDD sg13_lv_pmos w={w_precharge} l={l_precharge} ng=1 m=1
XKEEPER ML MISS VDD VDD sg13_lv_pmos w={w_keeper} l={l_keeper} ng=1 m=1
XSENSEP MISS ML VDD VDD sg13_lv_pmos w={w_sense_p} l={l_sense_p} ng=1 m=1
XSENSEN MISS ML VSS VSS sg13_lv_nmos w={w_sense_n} l={l_sense_n} ng=1 m=1
.ends
