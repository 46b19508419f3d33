name: limit_keys_case
description: Limits with the keys that CACE 5 adds to value.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

parameters:
  current:
    spec:
      idd_na:
        unit: nA
        minimum:
          value: 10
          fail: false
        typical:
          value: 50
          fail: false
        maximum:
          value: 100
          fail: true
          calculation: maximum
          limit: below
    tool:
      ngspice:
        template: current.sp
        variables: [idd_na]
