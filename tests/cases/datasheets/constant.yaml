name: tincup_store
description: Storage half with a testbench that writes the value of its condition as the figure
PDK: ihp-sg13g2
cace_format: 5.2
source: pex

paths:
  root: ../../..
  schematic: xschem
  templates: tests/cases/datasheets
  netlist: build/cace/netlist
  layout: build/gds

default_conditions:
  value:
    description: Figure written by the testbench, in V
    enumerate: [0.0601]

parameters:
  floor:
    display: Figure with a lower limit
    unit: mV
    spec:
      floor:
        minimum:
          value: 60
    tool:
      ngspice:
        template: tb_constant.sch
        format: ascii
        suffix: .data
        variables: [floor]
