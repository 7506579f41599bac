name: tincup_compare
description: Compare stack of the TINCUP bit, two data and search device pairs on the match line
PDK: ihp-sg13g2
cace_format: 5.2
source: pex

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: build/cace/netlist
  layout: build/gds
  runs: build/cace/runs

pins:
  ML:
    description: Match line
    type: signal
    direction: inout
  SL:
    description: Search line, gate of MSEARCH_B
    type: signal
    direction: input
  SLB:
    description: Complementary search line, gate of MSEARCH_A
    type: signal
    direction: input
  D1:
    description: Storage node of the first half, gate of MDATA_A
    type: signal
    direction: input
  D2:
    description: Storage node of the second half, gate of MDATA_B
    type: signal
    direction: input
  VGND:
    description: Virtual ground
    type: ground
    direction: inout
  VSS:
    description: Substrate and ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: Process corner of cornerMOSlv.lib
    enumerate: [tt, ss, ff, sf, fs]
  vdd:
    display: VDD
    description: Supply voltage
    unit: V
    enumerate: [1.08, 1.20, 1.32]
  temperature:
    display: Temperature
    description: Junction temperature
    unit: °C
    enumerate: [-40, 27, 125]

parameters:
  miss_current:
    display: Miss current
    description: Current drawn from ML held at half of VDD with one pair conducting (data and search gate at VDD, the other pair off)
    unit: uA
    stand_ins:
      - element: VMLA, VMLB
        value: VDD/2
        reason: ML held halfway through its discharge, so both pairs are compared at one level
      - element: gate sources
        value: 0 V or VDD
        reason: ideal storage nodes and search lines
    spec:
      miss_current_first:
        display: Miss current, D1 and SLB
        minimum:
          value: any
        maximum:
          value: any
      miss_current_second:
        display: Miss current, D2 and SL
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_compare_miss.sch
        format: ascii
        suffix: .data
        variables: [miss_current_first, miss_current_second]

  leakage:
    display: Leakage
    description: Current drawn from ML held at VDD with SL and SLB low, for D1 at VDD and D2 low (data device on) and for both low (data devices off)
    unit: pA
    stand_ins:
      - element: VMLON, VMLOFF
        value: VDD
        reason: ML held by its precharge device in standby
    spec:
      leakage_data_on:
        display: Leakage, data device on
        minimum:
          value: any
        maximum:
          value: any
      leakage_data_off:
        display: Leakage, data devices off
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_compare_leakage.sch
        format: ascii
        suffix: .data
        variables: [leakage_data_on, leakage_data_off]
