name: tincup_footer
description: Three-NMOS footer of a TINCUP segment, with active, retention and cut-off modes set by ACT and RET
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: build/cace/netlist
  runs: build/cace/runs

pins:
  VGND:
    description: Segment virtual ground
    type: signal
    direction: inout
  ACT:
    description: Main switch gate, high in active mode
    type: signal
    direction: input
  RET:
    description: Retention switch gate, high in active and retention modes
    type: signal
    direction: input
  VDD:
    description: Supply
    type: power
    direction: inout
  VSS:
    description: Ground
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
  vgnd:
    display: VGND by mode
    description: Operating point of VGND with 30 nA drawn from VDD into VGND in place of the leakage of six bits, the order seen at tt and 125 °C. The current falls to zero within about 0.1 V of VDD, as the bits cannot lift VGND above their supply
    unit: mV
    spec:
      vgnd_active:
        display: VGND, active
        minimum:
          value: any
        maximum:
          value: any
      vgnd_retention:
        display: VGND, retention
        minimum:
          value: any
        maximum:
          value: any
      vgnd_cutoff:
        display: VGND, cut-off
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_footer_vgnd.sch
        format: ascii
        suffix: .data
        variables: [vgnd_active, vgnd_retention, vgnd_cutoff]

  on_resistance:
    display: On-resistance
    description: VGND over the current in active mode, with 100 uA driven into VGND
    unit: Ω
    spec:
      on_resistance:
        display: On-resistance
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_footer_ron.sch
        format: ascii
        suffix: .data
        variables: [on_resistance]

  leakage:
    display: Leakage at 0.3 V
    description: Current sunk by the footer with VGND held at 0.3 V, in retention and in cut-off
    unit: nA
    spec:
      leakage_retention:
        display: Leakage, retention
        minimum:
          value: any
        maximum:
          value: any
      leakage_cutoff:
        display: Leakage, cut-off
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_footer_leakage.sch
        format: ascii
        suffix: .data
        variables: [leakage_retention, leakage_cutoff]
