name: enumerate_case
description: Conditions that list their values.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

default_conditions:
  vdd:
    unit: V
    enumerate: [0.9, 1.0, 1.1]
    typical: 1
  load:
    unit: ohm
    enumerate: [1e3, 1e6]
    typical: 1e5
  temperature:
    unit: °C
    enumerate: [70, 0, 27]

parameters:
  cutoff:
    spec:
      fc_hz:
        unit: Hz
        maximum:
          value: 150
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_hz]
