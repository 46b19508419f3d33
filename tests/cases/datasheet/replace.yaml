name: replace_case
description: A parameter's own conditions over the defaults.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

default_conditions:
  vdd:
    description: supply
    unit: V
    minimum: 0.9
    typical: 1.0
    maximum: 1.1
  corner:
    typical: tt
  temperature:
    unit: °C
    minimum: 0
    typical: 27
    maximum: 70

parameters:
  narrow:
    description: its own vdd has a typical value only
    spec:
      fc_hz:
        minimum:
          value: 66.7
    conditions:
      vdd:
        typical: 0.9
      amp:
        unit: V
        typical: 0.05
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_hz]

  wide:
    description: its own corner lists more than the default
    spec:
      fc_hz:
        minimum:
          value: 66.7
    conditions:
      temperature:
        minimum: -40
        maximum: 85
      corner:
        description: process corner
        enumerate: [ss, ff]
        typical: tt
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_hz]
