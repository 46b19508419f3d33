name: text_names_case
description: A parameter and conditions whose names YAML 1.1 reads as other values unless they are quoted.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

default_conditions:
  "yes":
    description: a switch named yes
    enumerate: [0, 1]
  "1":
    description: a condition named 1
    typical: 0.5

parameters:
  "on":
    description: a parameter named on
    spec:
      out_v:
        unit: V
        maximum:
          value: 1
    conditions:
      "off":
        description: a switch named off
        typical: 0
    tool:
      ngspice:
        template: lpf.sp
        variables: [out_v]
