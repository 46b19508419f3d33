flicker_detector
================

Design
------

flicker_detector turns the 100 Hz flicker on its input into a 50 Hz clock on the 1 V rail. It joins five cells, each described on its own. flicker_bias makes the sink bias nbias, the comparator's tail bias pbias and the start signal that joins the filters at power-up. flicker_lpf filters the input into fast, which follows the flicker, and slow, which sits near its mean. flicker_comparator compares fast with slow and gives compared, flicker_schmitt squares it into square, and flicker_divider halves square into clk. The divider's qb, named inverse, stays inside the cell.

xschem/generate_flicker_detector.tcl types out the schematic from the five cells' symbols, with a net label on every pin and no other element. The layout of the whole detector is not drawn yet, so the clock rows below hold its schematic netlist with the cells' schematic netlists.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - the light receiver's output, about 0.5 V with the 100 Hz flicker, which also supplies the filter sinks
   * - clk
     - output
     - the 50 Hz clock, one edge in each flicker period
   * - vdd
     - supply
     - 1 V rail, 0.9 V to 1.1 V
   * - vss
     - supply
     - ground and substrate

The clock bench
---------------

benches/clock.sp holds the detector from power-up. The input is 0.5 V with the 100 Hz sine of amplitude amp from the start, and vdd ramps from 0 V to the corner's rail in 1 ms. The detector starts from a discharged chip (timer at 0 V, filter outputs at the input's level), which is the only state from which clock_start is held. A restart after a supply outage fails, as the flicker_bias description says in its section "Limits of this step". The run lasts 240 ms, which holds a first edge as late as the 50 ms of clock_start, the eight counted clock cycles from 50 ms, and three flicker periods more, with steps of at most 2 us for the divider's latches (the divider's description, section Bench). The deck prints iu_pa, the current of each of the eleven filter sinks, which is the input's mean current over eight flicker periods from 160 ms divided by eleven. It writes the waveform of in, clk, vdd and the current from vdd, and bin/clock counts the clock from it.

Counting the clock
------------------

bin/clock, with the procedures read_clock and clock of lib/gaiter/edges.tcl, prints three figures.

- The flicker periods run from one rise of in through its midpoint to the next. An edge exactly on a period's start belongs to the period that starts there, and only full periods count.
- An edge of clk is a rise past 0.65 of vdd or a fall past 0.35 of vdd, at the vdd of the same sample. clk must leave the band between them to change state, so a glitch that stays inside the band is no edge. clk is judged only once vdd has reached 0.95 of its greatest value, and its first state then is no edge, so clk that follows the rail up at power-up gives none.
- first_edge_ms is the time from the start of the ramp to the first edge of clk after which every full flicker period up to the run's end holds exactly one edge, and which the next edge follows one period later within a quarter period. A false edge at power-up, a divider that woke in either state, or a missed or extra edge later can therefore only move it later. A stray edge within a quarter period of the clock's own phase is taken as the start, since the spacing alone cannot tell it from a clock edge, as the results below show for one sample. A run with no such edge gets the run's end as first_edge_ms and all 16 periods as errors.
- edge_errors counts, over the 16 flicker periods (eight clock cycles) from the first period that starts at 45 ms or later, each edge more or fewer than one in a period. The periods start on multiples of 10 ms, and the one at 50 ms can fall a hair before it. The window does not move with the start, so that an error after an early start is counted, and a run that does not hold the whole window fails.
- idd_na is the mean current from vdd over the same 16 periods.

clock_start holds the start at the nominal corners, and its design row clock_start_mismatch over the 30 samples of clock_edges_mismatch, since a late start whose first edge falls in the first counted period leaves the count without an error.

The counter's tests, tests/clock.test, hold each rule on small waveforms written by tests/cases/clock/generate.tcl. Among them are an extra edge and a missed edge inside the window after the start, a glitch inside the band and a glitch pair across a period's start, false edges at power-up from clk high and from clk held low before a late real start, edges while vdd still ramps, a stray edge before a late start off and on the clock's phase, a divider waking high and low, an edge on a period's start, a start in the last full period, a clock that stops, a run that does not hold the window, the mean current against hand values with unequal currents before and after the window's start, and missing, truncated and garbled files. One case is checked against a count of the edges by reading each row of the waveform file. A file cut inside the last number of its last row is read without complaint, a known miss of the shared column reader listed in tests/misses.

Results
-------

The figures below are from the sign-off run of this release, ``signoff run signoff/flicker_clock.toml``, on the schematic netlists of the detector and its cells, since the detector's layout is not drawn yet. signoff judges clock_edges, clock_start and detector_current at every corner and clock_edges_mismatch and clock_start_mismatch over 30 samples at tt, reports each as met on the schematic, and keeps each row open in signoff/pending until the layout exists. Iu is the deck's iu_pa.

.. list-table::
   :header-rows: 1

   * - Corner
     - First edge (ms)
     - Edge errors
     - Current (nA)
     - Iu (pA)
   * - tt
     - 15.33
     - 0
     - 62.15
     - 6.14
   * - ss_cold
     - 28.27
     - 0
     - 49.83
     - 3.93
   * - ff_hot
     - 16.46
     - 0
     - 78.79
     - 9.75
   * - sf_cold
     - 27.40
     - 0
     - 45.97
     - 4.14
   * - fs_hot
     - 16.84
     - 0
     - 81.84
     - 8.86
   * - fs_cold
     - 27.13
     - 0
     - 56.61
     - 5.49

Every corner gives the clock without an edge error, starts within 28.3 ms of the ramp from a discharged chip (timer at 0 V, filter outputs at the input's level) against the 50 ms of clock_start, and draws at most 81.8 nA against the 500 nA of detector_current and the plan's budget of 250 nA. A restart after a supply outage fails clock_start, as the flicker_bias description says in its section "Limits of this step".

The 30 mismatch samples at tt all gave no edge error. Their starts ranged from 4.01 ms to 37.64 ms, their currents from 18.47 nA to 98.18 nA, and their Iu from 1.95 pA to 9.44 pA, against 3.0 pA to 9.2 pA over the bias cell's own 30 samples.

.. list-table::
   :header-rows: 1

   * - Sample
     - Iu (pA)
     - First edge (ms)
     - Edge errors
     - Current (nA)
   * - 23, least Iu
     - 1.95
     - 36.71
     - 0
     - 18.47
   * - 5, greatest Iu
     - 9.44
     - 16.40
     - 0
     - 91.09

The start of sample 13, 4.01 ms, is a fall of clk at power-up, 12.3 ms before its clock's first edge at 16.31 ms and 2.3 ms off the clock's phase, which the quarter-period spacing of the counting rule admits. The clock itself starts at 16.31 ms, among the other samples near 16 ms. This weakness of the rule is the listed miss clock-1.25 in tests/misses. The latest start, sample 21's 37.64 ms, is the worst figure of clock_start_mismatch.

The stretch rows ran on the same bench at every corner and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Edge errors
     - Latest first edge (ms)
   * - clock_edges_055
     - vdd of 0.55 V
     - 6 at ff_hot, 16 elsewhere
     - 117.13 at ff_hot, no start elsewhere
   * - clock_edges_shallow
     - 15 mV flicker
     - 0
     - 48.27 at ss_cold
   * - clock_edges_deep
     - 200 mV flicker
     - 0
     - 27.23 at ss_cold
   * - clock_edges_wide_temp
     - -40 C and 85 C
     - 0
     - 47.81 at sf_cold and -40 C

At 0.55 V the detector gives no clock, as the comparator's review foresaw for its pfet input pair, and clock_edges_055 is missed. The 15 mV flicker and -40 C start close to the 50 ms of clock_start, which does not apply to them. With the 200 mV flicker the clock starts at 4.45 ms at tt and 4.31 ms at fs_hot, earlier than any release of the filters' join in the bias cell's start bench (7.2 ms at the earliest), and its first edge is followed by the next one period later within 0.02 ms and 1.4 ms.

The divider's planted fault, no_keepers, is caught by clock_edges at ff_hot (the divider's description, section Results).
