name: step_case
description: Conditions stepped from their minimum to their maximum.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

default_conditions:
  vdd:
    unit: V
    minimum: 0.9
    typical: 1.0
    maximum: 1.1
    step: linear
    stepsize: 0.1
  temperature:
    unit: °C
    minimum: 0
    typical: 27
    maximum: 70
    step: linear
    stepsize: 30
  stages:
    minimum: 1
    maximum: 4
    step: linear
  frequency:
    unit: Hz
    minimum: 10
    maximum: 1000
    step: logarithmic
    stepsize: 10
  current:
    unit: A
    minimum: 1e-12
    maximum: 10e-12
    step: logarithmic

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
