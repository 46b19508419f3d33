flicker_comparator
==================

Design
------

flicker_comparator turns the difference of the two filter outputs into a logic level on vdd. Its inputs sit between about 0.1 V (sf_cold) and 0.43 V (fs_hot), and the filter nodes behind them are gigaohm nodes, so the input pair is a pair of pfet_01v8_lvt gates, which draw no gate current in the models.

The tail is a pfet_01v8_lvt of ten fingers of the unit that flicker_bias biases through pbias, so it carries ten times the reference current, about 39 nA at tt. The input devices input_plus and input_minus share an n-well with their sources on the node tail. They are narrow and long (W = 4 um, L = 20 um), which puts them in moderate inversion and raises their source-gate voltage. That lifts tail, and with it the pair's drains, above the gate voltage of the nfet load, so that the pair stays saturated when the filter outputs sit at 0.1 V.

The load on each side is a diode-connected nfet_01v8 (diode_left, diode_right) beside a cross-coupled one (cross_left, cross_right) of one finger more, all of 1 um fingers at L = 3 um, short enough that the latch turns within about 60 us at 5 mV of overdrive. With the cross-coupled device wider than the diode, the load latches. It flips when the pair's currents stand in the ratio of the two devices, (N + 1) / N, which in weak inversion is a difference of n Vt ln((N + 1) / N) at the inputs on each side of the trip point. The window is twice that, and N sets it.

The output stage copies each side's current. sense_right feeds the pfet mirror mirror and mirror_out, which sources into out, and sense_left sinks from out, so out is high when inp is above inm. The sense devices have four fingers against the diode's ten, and the mirror is a long pfet_01v8_lvt (L = 8 um), whose threshold stays under the rail at sf_cold. The output stage draws current only while out is high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp
     - input
     - the fast filter's output
   * - inm
     - input
     - the slow filter's output
   * - out
     - output
     - high when inp is above inm by more than the upper trip point, low once it is below by more than the lower one
   * - pbias
     - input
     - gate of the tail, from flicker_bias
   * - vdd
     - supply
     - 1 V rail, 0.9 V to 1.1 V
   * - vss
     - supply
     - ground and substrate

Devices
-------

xschem/generate_flicker_comparator.tcl types out the schematic. ``make size`` writes the input pair's size and the load's finger counts, and layout/flicker_comparator.tcl draws every device from the netlist's sizes.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - tail
     - pfet_01v8_lvt
     - 10
     - 20
     - 10
     - tail, ten units of flicker_bias's pbias mirror
   * - input_plus, input_minus
     - pfet_01v8_lvt
     - 4
     - 20
     - 1
     - input pair, n-well on tail
   * - diode_left, diode_right
     - nfet_01v8
     - 10
     - 3
     - 10
     - diode-connected load
   * - cross_left, cross_right
     - nfet_01v8
     - 11
     - 3
     - 11
     - cross-coupled load, one finger more than the diode
   * - sense_left, sense_right
     - nfet_01v8
     - 4
     - 3
     - 4
     - copies of each side's current for the output stage
   * - mirror, mirror_out
     - pfet_01v8_lvt
     - 1
     - 8
     - 1
     - output mirror

The layout puts the four load devices in one block of 1 um fingers, each column one gate under one poly sheet, in a checkerboard in which every row holds all four devices and no finger has a neighbour of its own device in its row or column. The left half mirrors the right about the cell's vertical centre line. The input pair stands on the centre line in its own n-well, one device above the other with the same orientation. The inner nets tail, left, right and mirror are labelled in the top cell, so that the extracted netlist keeps their names for the benches.

Sizing
------

sizing/comparator.tcl sizes the comparator in ngspice runs, 30 of them in the last ``make size``.

1. A Monte Carlo sweep measures the Pelgrom coefficient of pfet_01v8_lvt. One run at each of L = 2 um, 5 um and 20 um holds 300 devices of W = 4 um, each of which the kit's mismatch model draws on its own, and reads the sigma of their thresholds. The coefficient is the slope of sigma against 1/sqrt(WL), fitted through the origin. It came out at 11.13 mV um, against 10.89 mV um in the kit's parameters.
2. The filters' offset sigma follows from the kit's Pelgrom coefficients of the pseudo-resistor and the sink, at the bias rule's Iu and the unit's slope factors, as in the mismatch check of the filter cell. It is 2.79 mV.
3. The rule aims at 0.8 of the budget of 5.5 mV that the row chain_offset holds, so that the sigma of 30 samples, which scatters by about 13 %, stays under the budget. The comparator gets what the filters leave of that aim, 3.40 mV. The pair takes half its variance and the load the other half, so each input device may have a threshold sigma of half of it, 1.70 mV. That asks for 42.8 um2 of gate.
4. The pair is 20 um long, the longest that the model bins cover, and at least 4 um wide, which keeps it in moderate inversion at the tail's current. The offset widens it further only if its area needs more, which it does not.
5. One .op run at tt, with both inputs on the fast filter's output so that the latch sits balanced in its unstable state, gives the current of one input device over its transconductance (62.9 mV) and the loss of the latch nodes. The loss is the drain conductance of the pair, the diode and the cross-coupled device over the diode's transconductance (0.019). The predicted window of N diode fingers against N + 1 cross-coupled ones is 2 ln((N + 1) / N - loss) times that current over gm.
6. The first count is the one whose predicted window is nearest the geometric centre of the hysteresis row, 7.07 mV. Transient runs at the six corners then find the trip points on the filters' levels, with fast ramped by 10 mV either way over 20 ms. Each pass scales the logarithm of the load ratio by the target over the geometric centre of the six windows, at most four passes, and the count whose windows keep the widest margin to 5 mV and 10 mV is kept. It is 10 fingers against 11.
7. Before anything is written, every corner's window must lie within the row, and the gate area of the cell's devices must stay within the detector's budget of 10,000 um2.

``make check-comparator`` holds the predicted window against a fresh run of the comparator bench at tt on the schematic netlists, within a factor of 1.5, and fails when the schematic's sizes differ from the sizing record. In the last run the prediction was 9.81 mV against 8.11 mV from the bench. The loss matters: without it the prediction was 12.0 mV, 1.48 times the window that the rule's own runs found at tt.

Benches
-------

benches/comparator.sp runs flicker_bias, flicker_lpf, the comparator and flicker_schmitt as its load, with the comparator and the Schmitt trigger on supplies of their own so that their currents can be read. The filters hold the inputs at their level for the corner. A source in series with fast adds a triangle of 20 mV either way, rising for 40 ms and falling for 40 ms, and the trip points are read where out crosses half the rail. A second transient steps the input from 20 mV on one side to 5 mV past each trip point and reads the delay.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - hysteresis_mv
     - upper less lower trip point, read at the comparator's own inputs, since the ramp's current into the input gate moves fast by about 0.2 mV
   * - offset_mv
     - mean of the trip points read on the series source, so that it holds the filters' offset as well as the comparator's
   * - comparator_offset_mv
     - the same, read at the comparator's own inputs
   * - high_na, low_na, current_na
     - current from the comparator's supply with out high and with out low, and the greater of the two
   * - rise_delay_us, fall_delay_us, delay_us
     - time from a step to 5 mV past a trip point to out crossing half the rail, and the greater of the two

benches/chain.sp ramps vdd from 0 V in 1 ms with the flicker already on the input, as the detector's power-up does, and runs flicker_bias, flicker_lpf, the comparator and the Schmitt trigger for 140 ms with the gear method. bin/edges counts the Schmitt trigger's edges over the 8 flicker periods from the first period start after 45 ms, which falls at 50 ms. A flicker period starts where the input rises through its midpoint. An edge is a change of out from below 0.35 of vdd to above 0.65 of vdd or back, dated where it crosses the far threshold, so a glitch that stays inside the band is no edge. edge_errors is the sum over the periods of the rises less one and the falls less one, each taken as a magnitude. The bench also prints the mean current of the comparator and the Schmitt trigger over the counted periods, the least voltage across the tail, and the greatest and least difference of the filter outputs.

Results
-------

The figures below are from the sign-off run of this release, ``signoff run signoff/flicker_clock.toml``, on the extracted cells at the specification's six corners. The first three columns are the comparator bench's and the rest the chain bench's, whose comparator current is the mean over the counted periods.

.. list-table::
   :header-rows: 1

   * - Corner
     - hysteresis (mV)
     - current (nA)
     - delay (us)
     - chain current (nA)
     - tail headroom (V)
     - peak up (mV)
     - edge errors
   * - tt
     - 8.18
     - 47.2
     - 68.9
     - 42.2
     - 0.248
     - 18.3
     - 0
   * - ss_cold
     - 7.45
     - 33.0
     - 86.2
     - 29.6
     - 0.140
     - 18.9
     - 0
   * - ff_hot
     - 9.16
     - 66.3
     - 55.9
     - 59.4
     - 0.329
     - 22.2
     - 0
   * - sf_cold
     - 7.46
     - 36.2
     - 73.2
     - 32.3
     - 0.117
     - 16.6
     - 0
   * - fs_hot
     - 9.27
     - 62.0
     - 66.5
     - 55.8
     - 0.360
     - 23.4
     - 0
   * - fs_cold
     - 5.64
     - 41.6
     - 79.8
     - 37.2
     - 0.262
     - 19.3
     - 0

Every corner meets comparator_current, comparator_hysteresis, comparator_headroom and chain_edges, and every run gave 8 rises and 8 falls. The comparator's own offset at the nominal corners stayed within 0.05 mV. The narrowest window is at fs_cold, 0.64 mV inside the row, and the least headroom at sf_cold, 17 mV over it. The crossings of temperature and supply between the corners are in the crossings description, section "Chain and comparator benches".

Mismatch
--------

The same sign-off run drew 30 mismatch samples of the comparator bench and of the chain bench at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - offset of filters and comparator (mV)
     - -0.09
     - 2.51
     - -6.11
     - 4.72
   * - comparator offset at its own inputs (mV)
     - -0.09
     - 2.18
     - -5.01
     - 3.11
   * - hysteresis (mV)
     - 8.57
     - 1.91
     - 4.66
     - 12.18
   * - chain comparator current (nA)
     - 44.1
     - 13.0
     - 27.8
     - 77.7
   * - chain peak up (mV)
     - 18.8
     - 2.91
     - 14.7
     - 25.6
   * - chain edge errors
     - 0
     - 0
     - 0
     - 0

chain_offset holds the offset sigma of 2.51 mV against 5.5 mV, and chain_edges_mismatch found no edge error in any sample. The comparator's own sigma of 2.18 mV is under its share of 3.40 mV in the sizing rule. The window is not held in the samples. It spreads with the mismatch of the diode and cross-coupled loads, whose ratio of 11 to 10 sets it, and 2 of the 30 samples fell below 5 mV and 5 rose above 10 mV. The chain kept its edges in all of them.

The specification holds the chain's mismatch at tt only. The chain bench also ran 30 samples at ss_cold and at sf_cold, once outside CI, on the extracted cells with ``signoff sim signoff/flicker_clock.toml chain --corner ss_cold,sf_cold --samples 30`` and on the schematic netlists with ``--schematic`` added. The two netlists list the devices in a different order, so their samples draw different mismatch. On the extracted cells no sample gave an edge error, and the least upward peak was 12.8 mV and the least comparator current 17.7 nA. On the schematic netlists samples 1, 21 and 23 failed at both corners, with 4 to 16 edge errors. In each of them the comparator drew only 3.8 nA to 16.6 nA and the upward peak of the filters' difference was 3.5 mV to 13.0 mV. The filters' sinks and the comparator's tail both take their current from the reference of flicker_bias, and both were low in these samples, so the failures come from the reference's mismatch, which no row holds over samples yet. Six failures in 120 cold samples is the chain's score there. The tail's headroom fell to 0.092 V in one extracted sample at sf_cold, under the 0.1 V that comparator_headroom holds in the nominal run.

Faults
------

Two faults of the comparator are planted by patches that the sign-off run applies to a copy.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row that fails
     - Figure in the sign-off run
   * - strong_latch
     - the cross-coupled load at 22 fingers against 10, so that the latch holds its state against the whole swing of the filters' difference
     - chain_edges
     - 16 edge errors at every corner, no edge at all
   * - no_hysteresis
     - the cross-coupled load at 9 fingers against 10, so that the load no longer latches
     - comparator_hysteresis
     - a window of 0.25 mV to 0.34 mV over the corners

A chain bench without noise gave clean edges from the comparator without hysteresis, since nothing moves the slow crossing back over the trip point. The fault is therefore caught by the hysteresis row and not by the chain's edges.

Limits of this step
-------------------

The window collapses when the pair keeps little voltage across it, at a common mode of about 0.15 V at the fast-pfet corners, where the filters do not put it. The design review of this step gives the cases.

The tail's headroom is held at the specification's corners only. It falls to 0.040 V at sf, 70 C and 0.9 V and to 0.056 V at ss, 70 C and 0.9 V, where the chain still keeps its edges.

The window spreads with the load's mismatch, as the table above gives it, and no row holds it over samples.

The mismatch of flicker_bias's reference breaks the chain in some samples at the cold corners, as the section above gives it. The specification holds the chain's mismatch at tt only, and the clock rows will hold the whole detector there.
