name: other_tools_case
description: Parameters of tools that gaiter does not run.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

parameters:
  cutoff:
    spec:
      fc_hz:
        unit: Hz
        minimum:
          value: 66.7
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_hz]

  area:
    spec:
      area:
        unit: µm²
        maximum:
          value: 50000
    tool:
      magic_area

  drc:
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      klayout_drc:
        args: ['-rd', 'feol=true']

  lvs:
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool:
      netgen_lvs:
        script: run_lvs.tcl

  untemplated:
    spec:
      fc_hz:
        maximum:
          value: 150
    tool:
      ngspice
