flicker_divider
===============

Design
------

flicker_divider halves the Schmitt trigger's 100 Hz square into the detector's 50 Hz clock. It is a static master-slave flip-flop of transmission gates on vdd whose qb feeds its own data input, so q toggles on every rising edge of clk. Two inverters in the cell make both clock phases, inverted and buffered, so the cell needs only clk from outside.

The master latch is open while clk is low. Its pass gate copies qb onto master_in, and master_forward drives master_out. While clk is high, the pass gate is off and the keeper holds master_in: master_keep inverts master_out onto master_back, and the hold gate, which conducts only while the pass gate is off, closes the loop. The slave latch is the same with the clock phases swapped. It is open while clk is high, copying master_out onto slave_in, and slave_forward drives q. Its keeper inverter slave_keep drives qb, which is both the output qb and the master's data. Every storage node is thus driven by an inverter at all times. A dynamic flip-flop would leave master_in and slave_in floating for the 5 ms half period, and at ff_hot they leak away within it (the fault below).

The divider has no reset. Either phase of the 50 Hz clock is valid, and the clock bench counts the clock's edges from the first one after which every flicker period gives one edge, whichever state the divider woke in.

All twenty devices have one length, L = 0.5 um. At the shortest length, 0.15 um, the leakage at ff_hot nearly fills the divider's budget. At 0.5 um it is three orders of magnitude lower, and the switched charge of the gates is the larger part of the current.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the Schmitt trigger's output, 100 Hz
   * - q
     - output
     - toggles on each rising edge of clk, the 50 Hz clock
   * - qb
     - output
     - the complement of q, fed back to the master
   * - vdd
     - supply
     - 1 V rail, 0.9 V to 1.1 V
   * - vss
     - supply
     - ground and substrate

Devices
-------

xschem/generate_flicker_divider.tcl types out the schematic. ``make size`` writes the length, and layout/flicker_divider.tcl draws every device from the netlist's sizes. Each name below is a pair, an nfet_01v8 ending in _n of W = 0.42 um and a pfet_01v8 ending in _p of W = 0.84 um, twice as wide for the pfet's lower mobility.

.. list-table::
   :header-rows: 1

   * - Pair
     - Kind
     - Input
     - Output
   * - invert
     - inverter
     - clk
     - inverted
   * - buffer
     - inverter
     - inverted
     - buffered
   * - master_pass
     - transmission gate, on while clk is low
     - qb
     - master_in
   * - master_forward
     - inverter
     - master_in
     - master_out
   * - master_keep
     - inverter
     - master_out
     - master_back
   * - master_hold
     - transmission gate, on while clk is high
     - master_back
     - master_in
   * - slave_pass
     - transmission gate, on while clk is high
     - master_out
     - slave_in
   * - slave_forward
     - inverter
     - slave_in
     - q
   * - slave_keep
     - inverter
     - q
     - qb
   * - slave_hold
     - transmission gate, on while clk is low
     - qb
     - slave_in

layout/flicker_divider.tcl draws the divider in Magic as ten columns, each an nfet above the substrate tap ring of vss under a pfet below the n-well's tap ring of vdd, with both poly contacts on one metal1 riser. The transmission gates pair across the columns for this, so that master_pass_n shares the gate net inverted with master_hold_p, and master_hold_n shares buffered with master_pass_p. The slave's gates pair the same way. The channel between the two rows carries the two clock phases and the latches' inner nodes on metal2, and qb runs along both rows. The script refuses a netlist whose devices differ in length, or in width within a row, from the spacing that it draws.

Sizing
------

sizing/divider.tcl sizes the divider with the divider bench and the edge counter of the clock bench.

1. The widths are the rule's, twice as wide on the pfet side, and every device has one length.
2. The length is the shortest of 0.15 um, 0.5 um, 1 um and 2 um at which the divider toggles without an edge error at ff_hot with a mean current within 2 nA, a tenth of its budget of 20 nA, and toggles without an edge error at ss_cold and 0.9 V, both on the Schmitt trigger's real edges. The leakage at the shortest length grows steeply with temperature, hence the tenth.
3. The predicted current at tt is the mean over two clock periods with an ideal clock of 1 ns edges in place of the Schmitt trigger. It holds the leakage and the switched charge of the gates, and leaves out the crowbar current of the first inverter on the real edge.

In ``make size`` of this release the divider drew 15.87 nA at ff_hot at 0.15 um and 0.0109 nA at 0.5 um, both without an edge error, and toggled without one at ss_cold at 0.5 um, so the rule chose 0.5 um and predicted 0.0028 nA at tt.

``make check-divider`` holds the predicted current against a fresh run of the divider bench at tt on the schematic netlist, within a factor of 1.5, and fails when the bench counts an edge error or the schematic's sizes differ from the sizing record.

Bench
-----

benches/divider.sp drives flicker_schmitt from a 100 Hz square with ramps of 10 us, and the Schmitt trigger's output clocks the divider, whose q is the net clk of the bench. The Schmitt trigger has its own source, so vdd carries the divider's current alone. The bench prints quiet_na, the current between two edges, and writes the waveform from which bin/clock, the clock bench's counter, prints edge_errors, first_edge_ms and idd_na over 16 periods of the Schmitt trigger's input from 12.5 ms.

With ngspice's default tolerances, the latches' nodes, a few femtofarads on inverters of microamperes, jumped to the other state at the Schmitt trigger's edges, and the counter saw double toggles that a run with 1 ns steps did not show. The divider and clock benches therefore set reltol=1e-4, vntol=1e-7, abstol=1e-16 and chgtol=1e-17. The review of the divider still found false toggles with these tolerances on clock ramps of 1 us to 100 us, which a maximum step of 1 us removed, so the divider bench limits its step to 1 us and the clock bench to 2 us.

Results
-------

The figures below are from the sign-off run of this release, ``signoff run signoff/flicker_clock.toml``, on the extracted divider at the specification's six corners. The edge errors and the mean current are bin/clock's over the 16 counted periods of the Schmitt trigger's input, and the quiet current is the deck's quiet_na between two edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge errors
     - Mean current (nA)
     - Quiet current (nA)
   * - tt
     - 0
     - 0.0054
     - 0.00040
   * - ss_cold
     - 0
     - 0.0044
     - 0.00004
   * - ff_hot
     - 0
     - 0.0150
     - 0.00928
   * - sf_cold
     - 0
     - 0.0046
     - 0.00027
   * - fs_hot
     - 0
     - 0.0083
     - 0.00244
   * - fs_cold
     - 0
     - 0.0044
     - 0.00002

Every corner meets divider_toggle and divider_current. The greatest mean current, 0.0150 nA at ff_hot, is under a thousandth of the budget of 20 nA, and the leakage between edges is most of it there. At tt the extracted divider draws 0.0054 nA against 0.0027 nA for the schematic in ``make check-divider`` of the same build (predicted 0.0028 nA), since the extraction adds 28.3 fF of wiring capacitance to the switched nodes. The layout is clean in DRC and LVS in the same run, and its bounding box is 73.0 um2.

The planted fault no_keepers, tests/faults/no_keepers.patch, removes the keepers of both latches from the schematic. In the same sign-off run the copy missed clock_edges with 16 edge errors at ff_hot on the detector's schematic, where the open nodes leak within the half period, and met it at the other corners.
