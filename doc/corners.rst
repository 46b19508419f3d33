Crossings
=========

The specification's corners pair the slow processes with 0 C and 0.9 V and the fast ones with 70 C and 1.1 V. The ranges also allow the crossings below, which were run once outside CI on the extracted cells. Each run is a ``signoff sim`` of one bench at one corner with one value moved, as the table gives it. Neither cell has a resistor or a MiM capacitor, so the res and cap crossings do not apply to them.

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
     - 16.1
   * - ff at 70 C and 0.9 V
     - ``signoff sim signoff/flicker_clock.toml bias --corner ff_hot --at vdd=0.9``
     - 8.465
     - 1.134
     - 7.90
     - 13.8
     - 3.10
     - 24.9
   * - sf at 70 C and 0.9 V
     - ``signoff sim signoff/flicker_clock.toml bias --corner sf_cold --at temp=70``
     - 7.485
     - 1.187
     - 8.07
     - 10.8
     - 6.05
     - 21.1
   * - sf at 70 C and 1.1 V
     - the same run, with the bias_current row's vdd of 1.1 V
     - 8.167
     - 1.164
     - 8.18
     - 10.7
     - 6.18
     - 22.8
   * - fs at 0 C and 1.1 V
     - ``signoff sim signoff/flicker_clock.toml bias --corner fs_cold --at vdd=1.1``
     - 5.937
     - 0.994
     - 14.7
     - 9.51
     - 11.7
     - 19.6

At sf and 70 C the copy ratio is 1.187 at 0.9 V and 1.164 at 1.1 V, over the 1.15 that the bias_copy row holds at the specification's corners. There the nfet is fast and hot, nbias sits lowest, and the unsaturated nbias diode carries least against the sinks. The row is not judged at this crossing, and the miss is recorded here.

``make corners`` also runs the bias bench at 0.9 V and 1.1 V at each corner, because the bias_current row asks for both. Among those runs, fs_hot at 0.9 V gave a drop of 2.0005 Vt, just over the 2 Vt that bias_drop holds at fs_hot and 1.1 V.
