# written by gaiter::cace for one CACE run
name: small
description: "A divider with a load, for the CACE back end's tests."
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/netlist
  templates: cace/templates

default_conditions: {}

parameters:
  out_level:
    display: "Output level"
    description: "output of the divider"
    spec:
      out_v:
        unit: "V"
        minimum:
          value: 0.45
        maximum:
          value: 0.55
    conditions:
      vdd:
        enumerate: ["0.9", "1.0", "1.1"]
      temperature:
        enumerate: ["27"]
      corner:
        enumerate: ["tt", "ss"]
      width:
        enumerate: ["2"]
    tool:
      ngspice:
        template: small.sch
        variables: [out_v, null]
        spiceinit_path: cace/templates/spiceinit
  load_current:
    description: "current of the supply"
    spec:
      load_ua:
        unit: "µA"
        maximum:
          value: 10
    conditions:
      vdd:
        enumerate: ["1.0"]
      temperature:
        enumerate: ["27"]
      corner:
        enumerate: ["tt", "ss"]
      width:
        enumerate: ["1", "4"]
    tool:
      ngspice:
        template: small.sch
        variables: [null, load_ua]
        spiceinit_path: cace/templates/spiceinit
