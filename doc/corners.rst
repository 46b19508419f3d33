Crossings
=========

The specification's corners pair the slow processes with 0 C and 0.9 V and the fast ones with 70 C and 1.1 V. The ranges also allow the crossings below, which were run once outside CI on the extracted cells of this release, with the start sequence in flicker_bias. Each run is a ``signoff sim`` of one bench at one corner with one value moved, as the table gives it. No cell has a resistor or a MiM capacitor, so the res and cap crossings do not apply to them.

Bias bench
----------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - Iu (pA)
     - copy ratio
     - margin (Vt)
     - drain (Vt)
     - drop (Vt)
     - idd (nA)
   * - ss at 0 C and 1.1 V
     - ``signoff sim signoff/flicker_clock.toml bias --corner ss_cold --at vdd=1.1``
     - 4.796
     - 0.978
     - 13.9
     - 5.87
     - 15.4
     - 16.2
   * - ff at 70 C and 0.9 V
     - ``signoff sim signoff/flicker_clock.toml bias --corner ff_hot --at vdd=0.9``
     - 8.454
     - 1.135
     - 7.90
     - 13.8
     - 3.09
     - 25.0
   * - sf at 70 C and 0.9 V
     - ``signoff sim signoff/flicker_clock.toml bias --corner sf_cold --at temp=70``
     - 7.475
     - 1.188
     - 8.07
     - 10.8
     - 6.05
     - 21.2
   * - sf at 70 C and 1.1 V
     - the same run, with the bias_current row's vdd of 1.1 V
     - 8.156
     - 1.164
     - 8.18
     - 10.7
     - 6.18
     - 23.0
   * - fs at 0 C and 1.1 V
     - ``signoff sim signoff/flicker_clock.toml bias --corner fs_cold --at vdd=1.1``
     - 5.938
     - 0.994
     - 14.7
     - 9.51
     - 11.7
     - 19.7

At sf and 70 C the copy ratio is 1.188 at 0.9 V and 1.164 at 1.1 V, over the 1.15 that the bias_copy row holds at the specification's corners. There the nfet is fast and hot, nbias sits lowest, and the unsaturated nbias diode carries least against the sinks. The row is not judged at this crossing, and the miss is recorded here.

``make corners`` also runs the bias bench at 0.9 V and 1.1 V at each corner, because the bias_current row asks for both. Among those runs, fs_hot at 0.9 V gave a drop of 1.998 Vt, just under the 2 Vt that bias_drop holds at fs_hot and 1.1 V. The row is not judged at 0.9 V, and the miss is recorded here.

Start bench
-----------

The start bench ran once at each crossing on the extracted cells, at the eight flicker phases of its rows, with ``--at phase=0,45,90,135,180,225,270,315`` added to the run below. The table gives the latest release and the range of t_ready over the phases. Every run had one fall of start and one rise of boost_n.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - release (ms)
     - slow output 1 ms after release (mV)
     - t_ready (ms)
   * - ss at 0 C and 1.1 V
     - ``signoff sim signoff/flicker_clock.toml bias_start --corner ss_cold --at vdd=1.1``
     - 18.16
     - -41.7 to 9.1
     - 18.17 to 29.60
   * - ff at 70 C and 0.9 V
     - ``signoff sim signoff/flicker_clock.toml bias_start --corner ff_hot --at vdd=0.9``
     - 8.20
     - -46.5 to 12.1
     - 7.93 to 20.73
   * - sf at 70 C and 0.9 V
     - ``signoff sim signoff/flicker_clock.toml bias_start --corner sf_cold --at temp=70``
     - 7.33
     - 10.7 to 33.1
     - 7.94 to 26.34
   * - fs at 0 C and 1.1 V
     - ``signoff sim signoff/flicker_clock.toml bias_start --corner fs_cold --at vdd=1.1``
     - 16.00
     - -45.2 to 13.0
     - 15.94 to 28.40

Every release is within the 25 ms of start_release and every t_ready within the 35 ms of start_ready. At sf and 70 C the timer runs on the hot corner's higher current and releases at 7.33 ms, close to ff_hot, while the nfet is fast. There the slow output sits 10.7 mV to 33.1 mV above its settled mean 1 ms after the release, since the short boost leaves the outputs above their level.

Chain and comparator benches
----------------------------

The chain bench and the comparator bench ran once at each crossing on the extracted cells of flicker_bias, flicker_lpf, flicker_comparator and flicker_schmitt, without mismatch samples. Each row is ``signoff sim signoff/flicker_clock.toml chain --samples 0`` and the same with ``comparator``, with the corner and the moved values of the Run column. The first four figures are the chain's, counted over its eight flicker periods, and the last two the comparator bench's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - edge errors
     - comparator (nA)
     - tail headroom (V)
     - peak up (mV)
     - hysteresis (mV)
     - delay (us)
   * - ss at 0 C and 1.1 V
     - ``--corner ss_cold --at vdd=1.1``
     - 0
     - 34.24
     - 0.336
     - 18.94
     - 7.52
     - 81.9
   * - ss at 70 C and 0.9 V
     - ``--corner ss_cold --at temp=70``
     - 0
     - 33.35
     - 0.056
     - 17.29
     - 8.39
     - 78.8
   * - ff at 70 C and 0.9 V
     - ``--corner ff_hot --at vdd=0.9``
     - 0
     - 52.85
     - 0.135
     - 21.77
     - 8.97
     - 56.7
   * - sf at 70 C and 0.9 V
     - ``--corner sf_cold --at temp=70``
     - 0
     - 32.55
     - 0.040
     - 18.73
     - 7.98
     - 70.4
   * - sf at 70 C and 1.1 V
     - ``--corner sf_cold --at temp=70 --at vdd=1.1``
     - 0
     - 48.51
     - 0.210
     - 19.68
     - 8.36
     - 57.6
   * - fs at 0 C and 1.1 V
     - ``--corner fs_cold --at vdd=1.1``
     - 0
     - 42.82
     - 0.457
     - 18.50
     - 5.49
     - 76.9
   * - fs at 70 C and 0.9 V
     - ``--corner fs_hot --at vdd=0.9``
     - 0
     - 49.08
     - 0.166
     - 23.07
     - 9.09
     - 68.2

Every crossing gave one rising and one falling edge in each of the eight periods, and the window and the comparator's current stayed within comparator_hysteresis and comparator_current. At fs, 0 C and 1.1 V the window of 5.49 mV is the narrowest of all runs, 0.49 mV inside the row.

The tail's headroom falls below the 0.1 V that comparator_headroom holds at the specification's corners when a slow pfet meets 70 C and 0.9 V, with 0.040 V at sf and 0.056 V at ss. There the filters hold the inputs higher than at 0 C, while the slow pfet keeps the pair's source-gate voltage up. At sf the slow output's mean over the counted periods rose from 0.124 V at 0 C to 0.338 V at 70 C, and the pair's source-gate voltage fell only from 0.644 V to 0.510 V, so the tail rose from 0.768 V to 0.848 V on a rail of 0.9 V. These means came from the chain deck of the sf crossing at 70 C and the same deck at 0 C, which is the sf_cold corner, each run outside signoff with three measurements added. The tail then leaves saturation, but at both crossings it still drew 33 nA and the chain kept its edges. The row is not judged at the crossings, and the miss is recorded here and in the comparator's description.

Clock bench
-----------

The clock bench ran once at each crossing on the schematic netlists of the detector, since its layout is not drawn yet, without mismatch samples. Each row is ``signoff sim signoff/flicker_clock.toml clock --schematic --samples 0`` with the corner and the moved values of the Run column. The runs also took the stretch rows' conditions, and the figures below are those without them. These runs were made with the benches, step limits and counting rules of this release.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run
     - first edge (ms)
     - edge errors
     - current (nA)
     - Iu (pA)
   * - ss at 0 C and 1.1 V
     - ``--corner ss_cold --at vdd=1.1``
     - 27.15
     - 0
     - 57.04
     - 4.55
   * - ss at 70 C and 0.9 V
     - ``--corner ss_cold --at temp=70``
     - 16.46
     - 0
     - 56.04
     - 5.81
   * - ff at 70 C and 0.9 V
     - ``--corner ff_hot --at vdd=0.9``
     - 16.57
     - 0
     - 71.13
     - 8.85
   * - ff at 0 C and 1.1 V
     - ``--corner ff_hot --at temp=0``
     - 25.44
     - 0
     - 60.80
     - 6.92
   * - sf at 70 C and 0.9 V
     - ``--corner sf_cold --at temp=70``
     - 44.97
     - 0
     - 51.99
     - 6.87
   * - sf at 70 C and 1.1 V
     - ``--corner sf_cold --at temp=70 --at vdd=1.1``
     - 45.25
     - 0
     - 69.99
     - 7.52
   * - fs at 0 C and 1.1 V
     - ``--corner fs_cold --at vdd=1.1``
     - 16.00
     - 0
     - 64.87
     - 6.37
   * - fs at 70 C and 0.9 V
     - ``--corner fs_hot --at vdd=0.9``
     - 17.12
     - 0
     - 72.15
     - 7.81

Every crossing gave one clock edge in each flicker period from its first edge to the end of the run. The start is latest when a slow pfet meets 70 C, with 44.97 ms at sf and 0.9 V and 45.25 ms at sf and 1.1 V, against 27.40 ms at sf_cold, within the 50 ms of clock_start by less than a flicker period. The row is not judged at the crossings. Among the stretch conditions at the crossings, the 15 mV flicker at sf and 70 C started only at 86.38 ms with 3 edge errors at 0.9 V and at 76.29 ms with 2 at 1.1 V, and at ss, 70 C and 15 mV ngspice stopped at the run's first step with "Timestep too small" on the input source, so that run gave no figure. A moved vdd takes the place of the 0.55 V of clock_edges_055 in these runs.

Supply step
-----------

The start bench ran at tt with the rail stepped by 0.1 V up and down at 100 ms, at the eight phases, in ``signoff sim signoff/flicker_clock.toml bias_start --corner tt --at step=0.1`` and the same with ``step=-0.1``, each with the phases added as above. Neither step re-triggered start or the boost, since start_falls and boost_rises stayed at 1. t_ready was the same as without the step at every phase, from 12.58 ms to 24.48 ms, so the difference kept its two changes a period through the step to the end of the run at 140 ms. At phase 0 the step down moved the slow output's mean from 263.60 mV over 90 ms to 100 ms to 265.61 mV over 130 ms to 140 ms.
