name: divider
description: a resistor divider of the supply, for the tests of gaiter run
PDK: sky130A
cace_format: 5.2

paths:
  root: .
  testbench: .
  netlist: .

default_conditions:
  vdd:
    unit: V
    minimum: 0.9
    typical: 1.0
    maximum: 1.1
  corner:
    typical: tt
  temperature:
    unit: °C
    typical: 27
  load:
    unit: ohm
    typical: 1e6
  gain:
    description: a condition that no bench names
    minimum: 1
    typical: 2
    maximum: 3

parameters:
  half:
    description: the divider's output, half of vdd
    display: Divider output
    spec:
      out_v:
        unit: V
        minimum:
          value: 0.45
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: divider.sp
        variables: [out_v]

  ratio:
    description: output over vdd, with a load that sets it
    display: Divider ratio
    spec:
      ratio:
        minimum:
          value: 0.3
        maximum:
          value: 0.5
    conditions:
      load:
        unit: ohm
        enumerate: [1e3, 1e6]
        typical: 1e6
    tool:
      ngspice:
        template: loaded.sp
        variables: [ratio]

  unprinted:
    description: a figure the bench never prints
    spec:
      nothing_v:
        maximum:
          value: 1
    tool:
      ngspice:
        template: divider.sp
        variables: [nothing_v]

  broken:
    description: a bench that reads a node it does not have
    spec:
      out_v:
        maximum:
          value: 1
    tool:
      ngspice:
        template: broken.sp
        variables: [out_v]

  missing:
    description: a bench that is not there
    spec:
      out_v:
        maximum:
          value: 1
    tool:
      ngspice:
        template: nothing.sp
        variables: [out_v]

  shadowed:
    description: the divider's output, from a bench with a default vdd of its own
    spec:
      out_v:
        unit: V
        minimum:
          value: 0.45
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: shadowed.sp
        variables: [out_v]

  twice:
    description: a bench that prints its figure twice
    spec:
      out_v:
        maximum:
          value: 1
    tool:
      ngspice:
        template: twice.sp
        variables: [out_v]

  mixed_case:
    description: the divider's output under a name in another case
    spec:
      Out_V:
        minimum:
          value: 0.45
        maximum:
          value: 0.55
    tool:
      ngspice:
        template: divider.sp
        variables: [Out_V]

  worded:
    description: a condition in words that the bench uses as a value
    spec:
      out_v:
        maximum:
          value: 1
    conditions:
      mode:
        enumerate: [fast, slow]
    tool:
      ngspice:
        template: worded.sp
        variables: [out_v]

  low:
    description: the divider's output on a supply of its own
    spec:
      out_v:
        unit: V
        maximum:
          value: 0.3
    conditions:
      vdd:
        unit: V
        typical: 0.55
    tool:
      ngspice:
        template: divider.sp
        variables: [out_v]

  default_load:
    description: output over vdd with the load of the default conditions or of the corner
    spec:
      ratio:
        minimum:
          value: 0.3
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: loaded.sp
        variables: [ratio]

  area:
    description: a figure of another tool
    spec:
      area:
        maximum:
          value: 100
    tool:
      magic_area
