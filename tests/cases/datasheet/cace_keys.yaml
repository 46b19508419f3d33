name: cace_keys_case
description: Every key that CACE 2.13 reads or writes, at each level of the datasheet.
commit: 0123abc
PDK: sky130A
PDK_ROOT: /opt/pdk
cace_format: 5.2
foundry: SkyWater

authorship:
  designer: block designer
  company: a company
  institution: an institution
  email: designer@example.com
  creation_date: 2026-01-05
  modification_date: null
  license: Apache 2.0

paths:
  root: ..
  templates: cace/templates
  scripts: cace/scripts
  runs: runs
  netlist: netlist
  schematic: xschem
  layout: gds
  magic: mag
  verilog: verilog
  documentation: doc
  testbench: benches
  simulation: simulation

dependencies:
  - name: sky130_fd_pr
    path: ../dependencies
    repository: https://example.com/sky130_fd_pr

pins:
  out:
    display: Out
    description: filter output
    type: signal
    direction: output
    Vmin: vss
    Vmax: vdd
    imin: 0
    imax: 1e-9
    note: high impedance

default_conditions:
  vdd:
    description: supply
    display: Supply
    unit: V
    direction: input
    note: the rail of the detector
    minimum: 0.9
    typical: 1.0
    maximum: 1.1
    step: linear
    stepsize: 0.1

parameters:
  cutoff:
    name: cutoff
    description: cut-off of the filter
    display: Cut-off
    unit: Hz
    status: active
    spec:
      fc_hz:
        display: Cut-off frequency
        description: the -3 dB frequency
        unit: Hz
        minimum:
          value: 66.7
          fail: true
          calculation: minimum
          limit: above
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_hz]
        format: ascii
        suffix: .data
        jobs: 1
        collate: null
        script: null
        script_variables: null
        spiceinit_path: null
    plot:
      cutoff_vdd:
        type: xyplot
        xaxis: vdd
        yaxis: fc_hz
        limits: auto
        title: Cut-off over the supply
        suffix: .png
        grid: true
        legend: false
    variables:
      fc_hz:
        display: Cut-off
        unit: Hz
  skipped:
    description: a parameter whose status is skip
    status: skip
    spec:
      fc_hz:
        unit: Hz
        maximum:
          value: 150
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_hz]
  drc:
    description: DRC errors
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      magic_drc:
        args: [-flatten]
        gds_flatten: false
  area:
    description: area
    spec:
      area:
        maximum:
          value: 10000
    tool:
      magic_area:
        args: null
  lvs:
    description: LVS errors
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool:
      netgen_lvs:
        args: null
        script: run_lvs.tcl
  antenna:
    description: antenna violations
    spec:
      antenna_violations:
        maximum:
          value: 0
    tool:
      magic_antenna_check:
        args: null
        gds_flatten: true
  klayout_checks:
    description: KLayout DRC errors
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      klayout_drc:
        jobs: max
        args: null
        drc_script_path: null
  klayout_lvs_errors:
    description: KLayout LVS errors
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool:
      klayout_lvs:
        args: null
        script: null
  klayout_antenna:
    description: KLayout antenna violations
    spec:
      antenna_violations:
        maximum:
          value: 0
    tool:
      klayout_antenna_check:
        jobs: 1
        args: null
        drc_script_path: null
