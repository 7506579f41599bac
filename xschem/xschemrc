if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}

# Pin PDK to this kit. The kit's rc builds its library paths from env(PDK), and a shell set up
# for another kit (PDK=sky130A on this machine) would send them there.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# PROJECT CELLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
