flicker_schmitt
===============

Design
------

flicker_schmitt is the six-transistor Schmitt trigger on vdd that squares the comparator's output before the divider. Two pfet_01v8 in series, pull_up_outer and pull_up_inner, pull out up, and two nfet_01v8, pull_down_inner and pull_down_outer, pull it down, all four with their gates on in. The feedback devices hold the middle node of each stack against the input. While out is high, feedback_down pulls the node down towards vdd, so the source of pull_down_inner sits high and the input must rise that much further before out falls. While out is low, feedback_up pulls the node up towards vss in the same way on the pfet side.

All six devices are long (L = 8 um), so that the current through both stacks while a slow input crosses the window stays small. At 1 V the thresholds are set mostly by the inner devices' thresholds, and the feedback devices move them little, so the feedback devices are small.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - the comparator's output
   * - out
     - output
     - low once in rises past the upper threshold, high once it falls past the lower one
   * - vdd
     - supply
     - 1 V rail, 0.9 V to 1.1 V
   * - vss
     - supply
     - ground and substrate

Devices
-------

xschem/generate_flicker_schmitt.tcl types out the schematic. ``make size`` writes the length, and layout/flicker_schmitt.tcl draws every device from the netlist's sizes.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W (um)
     - L (um)
     - Role
   * - pull_up_outer, pull_up_inner
     - pfet_01v8
     - 2
     - 8
     - pull-up stack from vdd through up to out
   * - feedback_up
     - pfet_01v8
     - 1
     - 8
     - from up to vss, gate on out
   * - pull_down_inner, pull_down_outer
     - nfet_01v8
     - 0.42
     - 8
     - pull-down stack from out through down to vss
   * - feedback_down
     - nfet_01v8
     - 0.42
     - 8
     - from vdd to down, gate on out

The layout stacks the three nfets in one column in a substrate-tap ring and the three pfets in a column above them in an n-well with its tap ring, the pull-up and pull-down pairs each under one poly gate. The inner nets up and down are labelled in the top cell.

Sizing
------

sizing/schmitt.tcl sizes the trigger in five ngspice runs.

1. The widths are the rule's, twice as wide on the pfet side.
2. The length is the shortest of 1 um, 2 um, 4 um and 8 um at which the mean current on the Schmitt bench's slow ramps at ff_hot stays within 5 nA, 5 % of the trigger's budget. The bench's input takes 10 ms to cross the rail each way, a thousand times slower than the comparator's edges. The runs gave 16.3 nA at 1 um, 9.50 nA at 2 um, 6.19 nA at 4 um and 3.93 nA at 8 um, so the length is 8 um.
3. The thresholds are predicted with the loop broken at the feedback gates, which are held at the rail for the upper threshold and at vss for the lower one. Each half is then a plain inverter, and one .dc run at tt finds the input at which its output crosses half the rail, 0.542 V and 0.219 V.
4. Before anything is written, the predicted window must meet the row schmitt_window, and the gate area must stay within the detector's budget.

``make check-schmitt`` holds both predicted thresholds against a fresh run of the Schmitt bench at tt on the schematic netlist, within a factor of 1.5, and fails when the schematic's sizes differ from the sizing record. The last run gave 0.542 V against 0.606 V and 0.219 V against 0.201 V.

Bench
-----

benches/schmitt.sp ramps the input from 0 V to the rail in 10 ms and back in 10 ms, and prints the thresholds high_v and low_v where out crosses half the rail, their difference window_v, the mean current over both ramps ramp_na, and the static current with the input low, static_na. The Schmitt trigger's current in the detector is read on the chain bench of flicker_comparator, where its input is the comparator's real output.

Results
-------

The figures below are from the sign-off run of this release, ``signoff run signoff/flicker_clock.toml``, on the extracted cells at the specification's six corners. The thresholds, the window and the ramp current are the Schmitt bench's, and the chain current is the mean over the eight counted periods of the chain bench of flicker_comparator.

.. list-table::
   :header-rows: 1

   * - Corner
     - high_v (V)
     - low_v (V)
     - window_v (V)
     - ramp current (nA)
     - chain current (nA)
   * - tt
     - 0.621
     - 0.195
     - 0.426
     - 1.35
     - 0.032
   * - ss_cold
     - 0.605
     - 0.098
     - 0.507
     - 0.39
     - 0.014
   * - ff_hot
     - 0.638
     - 0.267
     - 0.371
     - 4.24
     - 0.041
   * - sf_cold
     - 0.569
     - 0.081
     - 0.488
     - 0.83
     - 0.015
   * - fs_hot
     - 0.671
     - 0.293
     - 0.378
     - 2.45
     - 0.044
   * - fs_cold
     - 0.613
     - 0.129
     - 0.484
     - 0.34
     - 0.018

Every corner meets schmitt_window and schmitt_current. The extracted cell's ramp current at ff_hot, 4.24 nA, is a little over the 3.93 nA that the sizing rule found on the schematic at L = 8 um, and within the rule's 5 nA. In the chain the trigger draws under 0.05 nA, far inside the 100 nA of schmitt_current, because its input is the comparator's fast edge and not a slow ramp.
