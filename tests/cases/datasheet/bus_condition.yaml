name: bus_condition_case
description: Conditions named after a bus, with binary, octal and hexadecimal values.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

default_conditions:
  b[7:0]:
    description: trim code
    minimum: 0b00000000
    typical: 0x1F
    maximum: 0377
  vdd:
    description: supply
    unit: V
    typical: 1.0
  sel[x]:
    description: a select whose brackets hold no bit slice
    enumerate: [0, 1]

parameters:
  trimmed:
    description: output level over the trim code
    spec:
      out_v:
        unit: V
        minimum:
          value: 0.1
    tool:
      ngspice:
        template: lpf.sp
        variables: [out_v]

  narrowed:
    description: output level at the codes of the lower four bits
    spec:
      out_v:
        unit: V
        minimum:
          value: 0.1
    conditions:
      b[3:0]:
        enumerate: [0, 15]
        typical: 7
    tool:
      ngspice:
        template: lpf.sp
        variables: [out_v]
