name: slow
description: a bench too slow to wait for, for the tests that stop gaiter run with a signal
PDK: sky130A
cace_format: 5.2

paths:
  root: .
  testbench: .
  netlist: .

default_conditions:
  corner:
    typical: tt
  temperature:
    unit: °C
    typical: 27

parameters:
  slow:
    description: a transient of ten million time points at two amplitudes
    display: Slow
    spec:
      time_points:
        maximum:
          value: 10000000
    conditions:
      amplitude:
        unit: V
        enumerate: [0.5, 1.0]
    tool:
      ngspice:
        template: slow.sp
        variables: [time_points]
