name: threshold
description: threshold of one nfet_01v8 under mismatch, for the Pelgrom test of gaiter run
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
  threshold:
    description: threshold voltage of a 1 um by 1 um nfet_01v8 at 0.6 V on its gate
    display: Threshold
    spec:
      vth_v:
        unit: V
    conditions:
      samples:
        typical: 30
    tool:
      ngspice:
        template: threshold.sp
        variables: [vth_v]
