name: small
description: A divider with a load, for the CACE back end's tests.
PDK: sky130A
cace_format: 5.2

paths:
  root: .
  testbench: .

default_conditions:
  vdd:
    description: supply
    unit: V
    minimum: 0.9
    typical: 1.0
    maximum: 1.1
  temperature:
    unit: °C
    typical: 27
  corner:
    enumerate: [tt, ss]
    typical: tt

parameters:
  out_level:
    display: Output level
    description: output of the divider
    spec:
      out_v:
        unit: V
        minimum:
          value: 0.45
        maximum:
          value: 0.55
    conditions:
      width:
        typical: 2
    tool:
      ngspice:
        template: small.sp
        variables: [out_v]

  load_current:
    description: current of the supply
    spec:
      load_ua:
        unit: µA
        maximum:
          value: 10
    conditions:
      vdd:
        typical: 1.0
      width:
        minimum: 1
        maximum: 4
    tool:
      ngspice:
        template: small.sp
        variables: [load_ua]
