name: tincup_bit
description: 16T bit of TINCUP, two 6T storage halves and the compare stack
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
  BL1:
    description: Bit line of D1
    type: signal
    direction: inout
  BL1B:
    description: Bit line of D1B
    type: signal
    direction: inout
  BL2:
    description: Bit line of D2
    type: signal
    direction: inout
  BL2B:
    description: Bit line of D2B
    type: signal
    direction: inout
  WL:
    description: Word line of both halves
    type: signal
    direction: input
  SL:
    description: Search line
    type: signal
    direction: input
  SLB:
    description: Complementary search line
    type: signal
    direction: input
  ML:
    description: Match line
    type: signal
    direction: inout
  VDD:
    description: Supply
    type: power
    direction: inout
  VGND:
    description: Virtual ground of the pull-down and search devices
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
  snm:
    display: Static noise margin
    description: Butterfly SNM of each storage half with WL low (hold) and with WL and the bit lines at VDD (read), the lesser of the two halves
    unit: mV
    stand_ins:
      - element: BHA1, BHA2, BHB1, BHB2, BRA1, BRA2, BRB1, BRB2
        value: the other node plus or minus sv
        reason: each B source forces one inverter's input of one half so that its instance traces one butterfly curve
    spec:
      hold_snm:
        display: Hold SNM
        minimum:
          value: 60
      read_snm:
        display: Read SNM
        minimum:
          value: 60
    tool:
      ngspice:
        template: tb_bit_snm.sch
        format: ascii
        suffix: .data
        variables: [hold_snm, read_snm]

  write_trip:
    display: Write trip
    description: Bit-line level at which each half flips in a DC sweep of BL1 and BL2 (writing 0) and then of BL1B and BL2B (writing 1), with WL at VDD, the lower of the two halves
    unit: mV
    stand_ins:
      - element: BBL1, BBL1B, BBL2, BBL2B
        value: 0 V to VDD
        reason: ideal bit-line drivers, so the trip level is the cell's own
    spec:
      write_trip_zero:
        display: Write trip, 0 over 1
        minimum:
          value: 60
      write_trip_one:
        display: Write trip, 1 over 0
        minimum:
          value: 60
    tool:
      ngspice:
        template: tb_bit_writetrip.sch
        format: ascii
        suffix: .data
        variables: [write_trip_zero, write_trip_one]

  write_time:
    display: Write time
    description: From WL at 50% of VDD to the crossing of the storage nodes, the later of the two halves, with WL and the bit lines driven by ideal sources and a 50 ps WL edge
    unit: ns
    stand_ins:
      - element: bit-line sources
        value: 0 V and VDD
        reason: ideal write drivers with no bit-line capacitance or resistance
      - element: VWL
        value: 50 ps edge
        reason: ideal word-line driver
    spec:
      write_time_zero:
        display: Write time, 0 over 1
        maximum:
          value: 2.0
      write_time_one:
        display: Write time, 1 over 0
        maximum:
          value: 2.0
    tool:
      ngspice:
        template: tb_bit_writetime.sch
        format: ascii
        suffix: .data
        variables: [write_time_zero, write_time_one]
