name: flat_spec_case
description: Limits directly under spec, the shape before named figures.
PDK: sky130A
cace_format: 5.0

paths:
  root: .

parameters:
  hysteresis:
    description: named by its one variable
    unit: V
    spec:
      minimum: 0.1
      typical:
        value: 0.2
      maximum:
        value: 0.3
    tool:
      ngspice:
        template: hysteresis.sp
        variables: [null, hyst_v]

  settling:
    description: named by the parameter, as it has no variables
    spec:
      unit: ms
      maximum:
        value: 5
    tool:
      ngspice:
        template: settling.sp
