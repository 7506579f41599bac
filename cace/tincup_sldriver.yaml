name: tincup_sldriver
description: Search-line driver of one TINCUP bit column, SL = EVAL & SK & !SM and SLB = EVAL & !SK & !SM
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
  EVAL:
    description: Evaluate strobe
    type: signal
    direction: input
  SK:
    description: Search key
    type: signal
    direction: input
  SM:
    description: Search mask, masks the key bit where high
    type: signal
    direction: input
  SL:
    description: Search line, high for key 1 during evaluate
    type: signal
    direction: output
  SLB:
    description: Complementary search line, high for key 0 during evaluate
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
  delay:
    display: Search-line delay
    description: From EVAL at 50% of VDD to the selected line at 50% of VDD, with 20 fF on SL and on SLB and 50 ps EVAL edges
    unit: ps
    stand_ins:
      - element: C0, C1, C2, C3
        value: 20 fF
        reason: about one search line over 16 words, 19.2 fF of wire and gates in the energy study (doc/sizing.rst)
    spec:
      sl_rise:
        display: SL rise delay
        minimum:
          value: any
        maximum:
          value: any
      sl_fall:
        display: SL fall delay
        minimum:
          value: any
        maximum:
          value: any
      slb_rise:
        display: SLB rise delay
        minimum:
          value: any
        maximum:
          value: any
      slb_fall:
        display: SLB fall delay
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_sldriver_delay.sch
        format: ascii
        suffix: .data
        variables: [sl_rise, sl_fall, slb_rise, slb_fall]

  static:
    display: Truth table and standby current
    description: Outputs more than 10% of VDD from their rail over the eight input states, and the current from VDD with EVAL low in each state of SK and SM
    spec:
      logic_errors:
        display: Logic errors
        maximum:
          value: 0
      standby_sk0_sm0:
        unit: pA
        display: Standby current, SK 0 and SM 0
        minimum:
          value: any
        maximum:
          value: any
      standby_sk0_sm1:
        unit: pA
        display: Standby current, SK 0 and SM 1
        minimum:
          value: any
        maximum:
          value: any
      standby_sk1_sm0:
        unit: pA
        display: Standby current, SK 1 and SM 0
        minimum:
          value: any
        maximum:
          value: any
      standby_sk1_sm1:
        unit: pA
        display: Standby current, SK 1 and SM 1
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_sldriver_static.sch
        format: ascii
        suffix: .data
        variables: [logic_errors, standby_sk0_sm0, standby_sk0_sm1, standby_sk1_sm0, standby_sk1_sm1]
