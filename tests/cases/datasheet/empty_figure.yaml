name: empty_figure_case
description: Figures that are measured and held to no limit.
PDK: sky130A
cace_format: 5.2

paths:
  root: .

parameters:
  cutoff:
    description: one figure with a unit and no limits, one with nothing
    spec:
      fc_hz: {unit: Hz}
      gain_db: {}
    tool:
      ngspice:
        template: lpf.sp
        variables: [fc_hz, gain_db]

  cutoff_unnamed:
    description: an empty spec, whose figures are the bench's variables
    spec: {}
    tool:
      ngspice:
        template: lpf.sp
        variables: [null, fc_hz]
