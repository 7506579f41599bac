** two inverters in series, a schematic in xschem's form
.subckt pair A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
x1 A MID VDD VSS inv
x2 MID Y VDD VSS inv
.ends

* expanding   symbol:  inv.sym # of pins=4
.subckt inv IN OUT VDD VSS
XMP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN OUT IN VSS VSS sg13_lv_nmos w=0.15u
+ l=0.13u ng=1 m=1
.ends
