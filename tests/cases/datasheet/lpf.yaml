name: lpf_case
description: A small datasheet for the reader's tests.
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
  temperature:
    unit: °C
    typical: 27
  corner:
    typical: tt

parameters:
  lpf:
    spec:
      fc_fast_hz:
        unit: Hz
        minimum:
          value: 66.7
        maximum:
          value: 150
      fc_slow_hz:
        unit: Hz
        minimum: 6.67
        typical: any
        maximum: 15
    conditions:
      vdd:
        typical: 0.9
      amp:
        typical: 0.05
    tool:
      ngspice:
        template: lpf.sch
