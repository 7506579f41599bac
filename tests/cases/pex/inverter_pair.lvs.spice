* pair, flattened for the kit's KLayout LVS
.subckt pair A Y VDD VSS
Mx1_XMP MID A VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=1
Mx1_XMN MID A VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=1
Mx2_XMP Y MID VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=1
Mx2_XMN Y MID VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=1
.ends
