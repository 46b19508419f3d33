name: flicker_detector
description: Light-flicker clock detector on the 1 V rail. Two pseudo-resistor low-pass filters, comparator, Schmitt trigger and divide-by-two turn the 100 Hz flicker on the light receiver's output into a 50 Hz clock.
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  magic: build/layout
  layout: build/layout
  netlist: build/netlist
  testbench: benches

pins:
  in:
    description: light receiver output, 0.5 V with the flicker on it
    type: analog
    direction: input
  clk:
    description: 50 Hz clock
    type: signal
    direction: output
  vdd:
    description: boosted 1 V rail
    type: power
    direction: inout
    Vmin: 0.9
    Vmax: 1.1
  vss:
    description: ground
    type: ground
    direction: inout

default_conditions:
  vdd:
    description: 1 V rail
    unit: V
    minimum: 0.9
    typical: 1.0
    maximum: 1.1
  vddh:
    description: 3.3 V domain of the level shifter
    unit: V
    typical: 3.3
  temperature:
    description: ambient temperature
    unit: °C
    minimum: 0
    typical: 27
    maximum: 70
  corner:
    description: process corner
    enumerate: [tt, ss, ff, sf, fs]
    typical: tt
  vin:
    description: DC level of the light receiver output
    unit: V
    typical: 0.5
  amp:
    description: flicker amplitude on the receiver output
    unit: V
    typical: 0.05

parameters:
  clock_edges:
    description: missed plus extra edges of the 50 Hz clock against the 100 Hz flicker, over 8 clock cycles
    display: Clock edge errors
    spec:
      edge_errors:
        unit: edges
        maximum:
          value: 0
    tool:
      ngspice:
        template: clock.sp
        variables: [edge_errors]

  clock_edges_mismatch:
    description: the same count over 30 mismatch samples
    display: Clock edge errors under mismatch
    spec:
      edge_errors:
        unit: edges
        maximum:
          value: 0
    conditions:
      samples:
        typical: 30
    tool:
      ngspice:
        template: clock.sp
        variables: [edge_errors]

  clock_start:
    description: first clock edge after vdd ramps from 0 V in 1 ms from a discharged chip (timer at 0 V, filter outputs at the input's level), with the input and its flicker already present. A restart after a supply outage is not held, as the flicker_bias description says in its section Limits of this step.
    display: Clock start
    spec:
      first_edge_ms:
        unit: ms
        maximum:
          value: 50
    tool:
      ngspice:
        template: clock.sp
        variables: [first_edge_ms]

  detector_current:
    description: mean current from the 1 V rail over the 8 clock cycles
    display: Detector current
    spec:
      idd_na:
        unit: nA
        maximum:
          value: 500
    tool:
      ngspice:
        template: clock.sp
        variables: [idd_na]

  detector_area:
    description: bounding box of the detector layout
    display: Detector area
    spec:
      area:
        unit: µm²
        maximum:
          value: 50000
    tool:
      magic_area

  lpf_fast_cutoff:
    description: cut-off of the fast filter at the typical corner
    display: Fast filter cut-off
    spec:
      fc_fast_hz:
        unit: Hz
        minimum:
          value: 66.7
        typical:
          value: 100
        maximum:
          value: 150
    conditions:
      corner:
        typical: tt
      temperature:
        unit: °C
        typical: 27
      vdd:
        unit: V
        typical: 1.0
      iu:
        description: current of each filter sink, the typical value of bias_sink_current
        unit: A
        typical: 6e-12
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_fast_hz]

  lpf_slow_cutoff:
    description: cut-off of the slow filter at the typical corner
    display: Slow filter cut-off
    spec:
      fc_slow_hz:
        unit: Hz
        minimum:
          value: 6.67
        typical:
          value: 10
        maximum:
          value: 15
    conditions:
      corner:
        typical: tt
      temperature:
        unit: °C
        typical: 27
      vdd:
        unit: V
        typical: 1.0
      iu:
        description: current of each filter sink, the typical value of bias_sink_current
        unit: A
        typical: 6e-12
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_slow_hz]

  bias_sink_current:
    description: current of each filter sink from flicker_bias, after a vdd ramp from 0 V in 1 ms
    display: Filter sink current
    spec:
      iu_pa:
        unit: pA
        typical:
          value: 6
    tool:
      ngspice:
        template: bias.sp
        variables: [iu_pa]

  clock_edges_055:
    description: running straight from the 0.55 V light receiver supply (a stretch goal)
    display: Clock edge errors at 0.55 V
    spec:
      edge_errors:
        unit: edges
        maximum:
          value: 0
    conditions:
      vdd:
        typical: 0.55
    tool:
      ngspice:
        template: clock.sp
        variables: [edge_errors]

  clock_edges_shallow:
    description: a 15 mV flicker (a stretch goal)
    display: Clock edge errors at 15 mV
    spec:
      edge_errors:
        unit: edges
        maximum:
          value: 0
    conditions:
      amp:
        typical: 0.015
    tool:
      ngspice:
        template: clock.sp
        variables: [edge_errors]

  clock_edges_deep:
    description: a 200 mV flicker (a stretch goal)
    display: Clock edge errors at 200 mV
    spec:
      edge_errors:
        unit: edges
        maximum:
          value: 0
    conditions:
      amp:
        typical: 0.2
    tool:
      ngspice:
        template: clock.sp
        variables: [edge_errors]

  clock_edges_wide_temp:
    description: industrial temperature range (a stretch goal)
    display: Clock edge errors from -40 °C to 85 °C
    spec:
      edge_errors:
        unit: edges
        maximum:
          value: 0
    conditions:
      temperature:
        minimum: -40
        maximum: 85
    tool:
      ngspice:
        template: clock.sp
        variables: [edge_errors]
