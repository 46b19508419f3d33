name: bus
description: conditions named with a bit slice, for the tests of gaiter run
PDK: sky130A
cace_format: 5.2

paths:
  root: .
  testbench: .
  netlist: .

default_conditions:
  corner:
    typical: tt
  temperature:
    unit: °C
    typical: 27
  vdd:
    unit: V
    typical: 1.0
  b[7:0]:
    description: trim code
    enumerate: [0b101, 0x1F]
  load:
    unit: ohm
    typical: 1e3

parameters:
  code:
    description: the trim code as the bench reads it
    spec:
      code:
        minimum:
          value: 0
        maximum:
          value: 255
    tool:
      ngspice:
        template: bus.sp
        variables: [code]

  own_load:
    description: output over vdd with a load of its own, named with a bit slice
    spec:
      ratio:
        minimum:
          value: 0.3
        maximum:
          value: 0.5
    conditions:
      load[0]:
        unit: ohm
        typical: 1e6
    tool:
      ngspice:
        template: loaded.sp
        variables: [ratio]
