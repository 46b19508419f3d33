name: string_conditions_case
description: Conditions whose values are words.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

default_conditions:
  corner:
    description: process corner
    typical: tt
    enumerate: [ss, ff]
  mode:
    description: bias mode, from the lowest to the highest current
    minimum: sleep
    typical: run
    maximum: boost

parameters:
  cutoff:
    spec:
      fc_hz:
        unit: Hz
        minimum:
          value: 66.7
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_hz]
