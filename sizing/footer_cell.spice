* SCHEMATIC-LEVEL FOOTER
* Stands in for build/pex/tincup_footer.spice until the footer is drawn. The sizes are the
* footer roles of tincup.floorplan.SIZES, passed in by the runner, with the main switch in
* fingers of about 0.5 um as drawn.
.subckt tincup_footer VGND ACT RET VDD VSS
XMAIN VGND ACT VSS VSS sg13_lv_nmos w={w_footer_main} l={l_footer_main} ng={ng_footer_main} m=1
XDIODE VGND VGND INNER VSS sg13_lv_nmos w={w_footer_diode} l={l_footer_diode} ng=1 m=1
XRETAIN INNER RET VSS VSS sg13_lv_nmos w={w_footer_retain} l={l_footer_retain} ng=1 m=1
.ends
