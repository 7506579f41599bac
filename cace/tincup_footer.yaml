name: tincup_footer
description: Three-NMOS footer of a TINCUP segment, with active, retention and cut-off modes set by ACT and RET
PDK: ihp-sg13g2
cace_format: 5.2
source: pex
loads: [tincup_tile]

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: build/cace/netlist
  layout: build/gds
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
    description: Operating point of VGND with the leakage of one word of six extracted bits in standby, and the current that the footer sinks in retention
    unit: mV
    stand_ins:
      - element: xtilea, xtiler, xtilec
        value: word 0 of build/pex/tincup_tile.spice, storing 1 in every bit
        reason: the six bits of a segment on the footer's VGND, with their own extracted leakage
      - element: bit-line and match-line labels
        value: VDD
        reason: bit lines at VDD and match lines held by their precharge devices
      - element: word-line and search-line labels
        value: 0 V
        reason: word and search lines low, as in standby
      - element: VGND1 of each tile
        value: 0 V
        reason: word 1 stands on a footer of its own, and touches word 0 only through lines that are held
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
      load_retention:
        display: Word leakage, retention
        unit: pA
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_footer_vgnd.sch
        format: ascii
        suffix: .data
        variables: [vgnd_active, vgnd_retention, vgnd_cutoff, load_retention]

  on_resistance:
    display: On-resistance
    description: VGND over the current in active mode, with 100 uA driven into VGND
    unit: Ω
    stand_ins:
      - element: IVGND
        value: 100 uA
        reason: a fixed current well above the leakage, so the main switch is measured in its linear region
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
    unit: pA
    stand_ins:
      - element: VHOLDRETENTION, VHOLDCUTOFF
        value: 0.3 V
        reason: a fixed VGND, so that the footers' own leakage is compared at one level near the retention level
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
