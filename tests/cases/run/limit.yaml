name: limit
description: benches that meet the limit on the points of an analysis, for the tests of gaiter run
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
  crawl:
    description: a transient of ten million time points, stopped at the limit that gaiter gives it
    display: Crawl
    spec:
      time_points:
        maximum:
          value: 10000000
    tool:
      ngspice:
        template: crawl.sp
        variables: [time_points]

  own_limit:
    description: the same transient under a limit that its bench sets
    display: Own limit
    spec:
      time_points:
        maximum:
          value: 10000000
    tool:
      ngspice:
        template: own_limit.sp
        variables: [time_points]

  no_control:
    description: a bench without a control section, which cannot carry the limit
    display: No control section
    spec:
      out_v:
        maximum:
          value: 1
    tool:
      ngspice:
        template: no_control.sp
        variables: [out_v]
