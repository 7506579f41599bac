name: tincup_precharge
description: Match-line precharge, keeper and sense inverter of a TINCUP segment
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
    description: Segment match line
    type: signal
    direction: inout
  PREB:
    description: Precharge, active low
    type: signal
    direction: input
  MISS:
    description: Sense output, rises when ML falls
    type: signal
    direction: output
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
  sense_trip:
    display: Sense trip
    description: ML level at which MISS passes 50% of VDD, with ML swept from 0 V to VDD and PREB high
    unit: mV
    stand_ins:
      - element: VML
        value: 0 V to VDD
        reason: ideal source that overrides the keeper
    spec:
      sense_trip:
        display: Sense trip
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_precharge_trip.sch
        format: ascii
        suffix: .data
        variables: [sense_trip]

  precharge_time:
    display: Precharge time
    description: From PREB at 50% of VDD to ML at 90% of VDD, with ML starting at 0 V and loaded with 12 fF. The limit is the 1.0 ns precharge phase of the search cycle
    unit: ns
    stand_ins:
      - element: CML
        value: 12 fF
        reason: about the match line of one word, 12.8 fF of wire and devices in the energy study (doc/sizing.rst)
    spec:
      precharge_time:
        display: Precharge time
        maximum:
          value: 1.0
    tool:
      ngspice:
        template: tb_precharge_time.sch
        format: ascii
        suffix: .data
        variables: [precharge_time]

  static:
    display: Keeper and leakage
    description: Keeper current into ML held at VDD - 0.1 V, and the current drawn from VDD with ML at VDD, both with PREB high
    stand_ins:
      - element: VMLK
        value: VDD - 0.1 V
        reason: ML held 0.1 V below its precharged level, where the keeper must hold it
      - element: VMLL
        value: VDD
        reason: ML held at its precharged level
    spec:
      keeper_current:
        display: Keeper hold current
        unit: uA
        minimum:
          value: any
        maximum:
          value: any
      leakage:
        display: Leakage from VDD
        unit: pA
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_precharge_static.sch
        format: ascii
        suffix: .data
        variables: [keeper_current, leakage]
