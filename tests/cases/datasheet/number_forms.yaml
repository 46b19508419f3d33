name: number_forms_case
description: Numbers quoted and unquoted, in the forms that YAML 1.1 reads as numbers and as text.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

default_conditions:
  temperature:
    description: junction temperature
    unit: °C
    enumerate: [-40, "27", 85.0, +125]
  iref:
    description: reference current
    unit: µA
    enumerate: [1.0e-3, 1e-3, "1.0e-3", 1_000.5, .5]
  cload:
    description: load
    unit: Ω
    typical: '10'

parameters:
  level:
    description: output level
    unit: V
    spec:
      out_v:
        display: Output level
        unit: V
        minimum: 0.1
        typical: "0.5"
        maximum:
          value: 0.9
          fail: true
    tool:
      ngspice:
        template: lpf.sp
        variables: [out_v, null, "-"]
