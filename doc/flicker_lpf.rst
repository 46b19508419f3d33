flicker_lpf
===========

Design
------

flicker_lpf is the pair of low-pass filters at the front of the flicker detector. Both take the light receiver's output, about 0.5 V with the 100 Hz flicker on it. The fast filter follows the flicker and the slow one gives a reference near its mean, so that the comparator sees their difference.

Both filters are built from one unit. A unit is a diode-connected pfet_01v8 pseudo-resistor from in to the output, with its n-well on in, and an nfet_01v8 sink from the output to vss whose gate is nbias. The sink current Iu makes the pseudo-resistor's small-signal resistance n Vt / Iu, so the cut-off follows the bias rather than the pfet's threshold, which would move it by five decades over the corners. The fast filter is ten units in parallel (the instance vector xfast[9:0]) and the slow filter one (xslow[0:0]). Each output has one pfet_01v8 accumulation capacitor, with its gate on the output and its source, drain and n-well on vss. Since every unit carries the same current, both outputs sit at the same DC level, and the cut-off is proportional to the number of units.

An nfet_01v8 switch from fast to slow, with its gate on start, joins the two outputs at power-up so that the slow one settles with the fast one.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - light receiver output, 0.5 V DC
   * - fast
     - output
     - fast filter output
   * - slow
     - output
     - slow filter output
   * - nbias
     - input
     - gate of the sinks, from flicker_bias
   * - start
     - input
     - high joins slow to fast; held at vss in normal operation
   * - vss
     - supply
     - ground, substrate and capacitor wells

Devices
-------

The sizes are written by ``make size`` and drawn from the netlist by layout/flicker_lpf.tcl.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W (um)
     - L (um)
     - Fingers
     - Count
   * - resistor, in each unit
     - pfet_01v8
     - 24
     - 0.25
     - 4
     - 11
   * - sink, in each unit
     - nfet_01v8
     - 2
     - 4
     - 1
     - 11
   * - capacitor_fast, capacitor_slow
     - pfet_01v8
     - 21.69
     - 20
     - 1
     - 2
   * - join
     - nfet_01v8
     - 0.42
     - 4
     - 1
     - 1

Sizing
------

sizing/lpf.tcl chooses the unit and the counts in eight ngspice runs. The bias current Iu is the datasheet's condition of 6 pA.

1. The pseudo-resistor length is 0.25 um. The drop across it falls steeply with length: at 0.22 um it is under one thermal voltage at fs_hot, and at 0.3 um the output at sf_cold sits below 4 Vt (study/lpf_drop.sp).
2. The width starts at the gate area of 6 um2 that the mismatch budget asks for, and is widened until the sink drain at sf_cold is at least 4 Vt, by a .op run.
3. A .op run at tt gives the output level, and the capacitor is measured at that level.
4. Four .ac runs at tt with 1, 2, 5 and 10 units on one capacitor give the slope factor n and the units' own load. The fit is fc(N) = N fu / (1 + N Cu / C).
5. The capacitor is sized so that one unit gives the slow target.
6. The W rule sets each filter's unit count to the wanted cut-off over the unit cut-off Iu / (2 pi n Vt C), rounded and at least one.
7. Two .op runs check that the pseudo-resistor drops at least 2 Vt at fs_hot, so that the sink and not leakage sets its conductance, and report the drop at ff_hot.
8. Before anything is written, each predicted cut-off must lie within 1.5 times of its datasheet target, and the gate area of all the cell's devices, capacitors and every unit included, must stay within the detector's budget of 10,000 um2. That area is a lower bound on the drawn cell, 1023 um2 for the present sizes. A design that fails either is refused and no size is written.

``make check-cutoff`` holds each predicted cut-off against a fresh .ac run of the lpf bench and against the datasheet target, each within a factor of 1.5. It runs the bench on the schematic netlists of both cells, so the cut-off follows the bias of flicker_bias. It also fails when the netlist's unit counts or the schematic's sizes differ from the sizing record, or when the bench holds an ideal current source or no flicker_bias.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - sink drain at sf_cold
     - 0.102 V (bound 0.094 V)
     - ``make size``
   * - pseudo-resistor drop at fs_hot, ff_hot
     - 2.02 Vt, 2.96 Vt
     - ``make size``
   * - slope factor n
     - 1.269 from the fit, 1.300 from the conductance
     - ``make size``, tests/sizing.test 6.2
   * - capacitor at the output level, 0.248 V
     - 2.88 pF
     - ``make size``
   * - predicted cut-offs, fast and slow
     - 92.2 Hz, 10.0 Hz
     - ``make size``
   * - .ac cut-offs on the schematic with flicker_bias, tt
     - 93.96 Hz, 10.07 Hz
     - ``make check-cutoff``
   * - cut-offs after extraction with flicker_bias, tt
     - 89.7 Hz, 9.94 Hz
     - ``signoff run`` in ``make test``
   * - bounding box
     - 2239 um2
     - ``signoff run`` in ``make test``
   * - extracted wiring capacitance
     - 209 fF
     - ``signoff run`` in ``make test``

``make corners`` runs the lpf bench once on the extracted cells at all six corners, with Iu from flicker_bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iu (pA)
     - fast DC (V)
     - slow DC (V)
     - fast cut-off (Hz)
     - slow cut-off (Hz)
   * - tt
     - 6.12
     - 0.2476
     - 0.2476
     - 89.7
     - 9.94
   * - ss_cold
     - 4.13
     - 0.1428
     - 0.1428
     - 70.1
     - 7.79
   * - ff_hot
     - 9.31
     - 0.4046
     - 0.4043
     - 108.7
     - 12.10
   * - sf_cold
     - 4.53
     - 0.1073
     - 0.1073
     - 77.2
     - 8.59
   * - fs_hot
     - 8.34
     - 0.4364
     - 0.4362
     - 107.7
     - 11.98
   * - fs_cold
     - 5.11
     - 0.2285
     - 0.2285
     - 83.4
     - 9.23

The cut-off rows of the specification hold at tt only. The other corners are shown because the clock rows will hold the detector there.

Start-up
--------

Before the bias runs, both outputs float up towards the input. Once it runs, the slow output can fall only at Iu / C, about 2 V/s. study/lpf_start.sp shows the case at tt: with the join released 1 ms after the bias arrives, the slow output was still 182 mV above its final level 40 ms later, and with the join held to 40 ms it was within 10 mV.

When the join is released matters. In the review of this cell, the first useful difference at ss_cold came at 102 ms for a release at 15 ms and at 31.5 ms for a release at 30 ms (Design review, section "Review of the filter cell"). The start signal therefore belongs to flicker_bias, which must release it only after the joined outputs have settled at every corner.

Limits of this step
-------------------

The filter runs on flicker_bias, whose Iu moves from 0.675 to 1.52 times its value at tt over the corners (the flicker_bias description). The cut-offs follow it, as the table above shows. The plan's fallback of a larger unit is not applied, for the reason given there.

The slow unit stands at the end of the row of units, and the row has no dummy units at its ends. The mismatch of the filters is measured with the comparator in the chain Monte Carlo of a later step. The join switch is 4 um long, since it is off in normal operation and hangs on the filter nodes.
