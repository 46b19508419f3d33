flicker_bias
============

Design
------

flicker_bias makes the gate voltage nbias of the filter sinks, so that each sink of flicker_lpf carries the unit current Iu of about 6 pA, and the gate voltage pbias of the comparator's pfet tail. It runs from vdd and has no resistor and no ideal element.

The reference is a self-biased current source whose current follows the specific current of an nfet rather than its threshold. A diode (one nfet_01v8 finger of W = 2 um, L = 20 um) and a pair of eight such fingers in weak inversion carry equal currents, which the pfet_01v8_lvt mirror mirror_a, mirror_b and mirror_c sets. The pair's sources therefore sit at a voltage near Vt ln 8 on the node source. A stack of ten nfet_01v8 units (triode) carries the same current down from source in triode, and a stack of fifteen equal units (control) sets their common gate cgate as a diode. With both stacks drawn from one unit, the ratio of their inversion levels is fixed by the unit counts, so the current is a multiple of the unit's specific current and the nfet threshold cancels to first order.

A divider brings the reference current of about 3.9 nA down to the filters. copy, a fourth unit of the reference mirror, feeds ndivide (eight fingers), whose output finger ndivide_out carries one eighth. That current feeds pdivide (eight pfet_01v8 fingers), whose output finger pdivide_out carries one eighth again into nbias_diode. Each finger of nbias_diode has the size of a filter sink, so a sink carries the current of one finger, and the number of fingers sets Iu. pbias_copy, a copy of the diode, feeds pbias_diode, one unit of the reference mirror, so that a pfet_01v8_lvt of W = 1 um and L = 20 um on pbias carries the reference current.

The reference also has a state with no current. The start-up holds the node kick near vdd through the capacitor kick_cap while vdd ramps up, and kick (an nfet of W = 0.42 um, L = 4 um) pulls pgate low, which turns on every branch. Once the reference runs, kick_sense, a copy of the diode, discharges kick and the start-up device turns off. The capacitor's own n-well is tied to kick.

The port start drives the join switch of flicker_lpf, and the start sequence sets it. At power-up both filter outputs sit near the input's level of 0.5 V, and the sinks at Iu would need about 30 ms at ss_cold to pull them down to their working level. The sequence therefore keeps the outputs joined and first raises the sinks to k Iu, then brings them back to Iu with the outputs still joined, and finally releases the join.

The nbias diode is split for this. nbias_diode is one finger of the sink's size, and nbias_boost holds the other k - 1 fingers behind boost_switch. While boost_n is low the diode is one finger, so each sink carries the whole current of the divider, k times Iu. Once boost_n is high, the k fingers share it and each sink carries Iu.

A timer on the bias sets both times. timer_source, a finger on the divider's pdivide gate, charges the MOS capacitor timer_cap with one eighth of the reference current. Two nfets watch the node timer against loads on the same gate. boost_detect is wide (W = 8 um, L = 4 um), so it pulls boost_sense low as soon as timer reaches its weak-inversion Vgs at the load current, and the inverter invert_n and invert_p then raise boost_n. release_detect is narrow and longer (W = 0.42 um, L = 8 um), so it needs a higher timer voltage before it pulls start low against release_load. Both thresholds come from the bias current and the nfet's subthreshold characteristic rather than from a logic gate's switching point. At the cold corners the charging current is lower and the thresholds higher, so the timer runs longer exactly where the filters need more time.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1 V rail, 0.9 V to 1.1 V
   * - vss
     - supply
     - ground and substrate
   * - nbias
     - output
     - gate of the filter sinks, the diode voltage of nbias_diode
   * - pbias
     - output
     - gate of the comparator's pfet_01v8_lvt tail; a unit of W = 1 um, L = 20 um carries the reference current
   * - start
     - output
     - join signal of flicker_lpf, high from power-up until the release

Devices
-------

xschem/generate_flicker_bias.tcl types out the schematic. ``make size`` writes the fingers of nbias_boost, the length of kick and the width of timer_cap, and layout/flicker_bias.tcl draws every device from the netlist's sizes.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - mirror_a, mirror_b, mirror_c, copy, pbias_diode
     - pfet_01v8_lvt
     - 1
     - 20
     - 1
     - reference mirror, its copy to the divider and the pbias diode
   * - diode, kick_sense, pbias_copy
     - nfet_01v8
     - 2
     - 20
     - 1
     - weak-inversion diode and its copies
   * - pair
     - nfet_01v8
     - 16
     - 20
     - 8
     - weak-inversion pair of ratio 8
   * - triode_0 to triode_9, control_0 to control_14
     - nfet_01v8
     - 0.5
     - 20
     - 1 each
     - triode stack and diode stack of one unit
   * - ndivide, ndivide_out
     - nfet_01v8
     - 16, 2
     - 4
     - 8, 1
     - first divider stage, 1/8
   * - pdivide, pdivide_out
     - pfet_01v8
     - 8, 1
     - 20
     - 8, 1
     - second divider stage, 1/8
   * - nbias_diode
     - nfet_01v8
     - 2
     - 4
     - 1
     - nbias, one finger of the sink's size
   * - nbias_boost
     - nfet_01v8
     - 18
     - 4
     - 9
     - the other fingers of the nbias diode, out during the boost
   * - boost_switch
     - nfet_01v8
     - 0.42
     - 4
     - 1
     - joins nbias_boost to nbias while boost_n is high
   * - kick_cap
     - pfet_01v8
     - 5
     - 5
     - 1
     - start-up capacitor from vdd to kick
   * - kick
     - nfet_01v8
     - 0.42
     - 4
     - 1
     - start-up device on pgate
   * - timer_source, boost_load, release_load
     - pfet_01v8
     - 1
     - 20
     - 1 each
     - fingers on pdivide that charge timer and load the two detectors
   * - timer_cap
     - pfet_01v8
     - 16
     - 20
     - 1
     - timer capacitor, gate on timer, its own n-well on vss
   * - boost_detect
     - nfet_01v8
     - 8
     - 4
     - 1
     - ends the boost
   * - release_detect
     - nfet_01v8
     - 0.42
     - 8
     - 1
     - pulls start low
   * - invert_n, invert_p
     - nfet_01v8, pfet_01v8
     - 0.42
     - 4
     - 1 each
     - inverter from boost_sense to boost_n

The stack unit is 0.5 um wide because the nfet_01v8 model of W = 0.42 um and L = 20 um stops at ss with "Pclm is not positive". The pfet stage of the divider is pfet_01v8 and not lvt. In a trial with pfet_01v8_lvt there, its diode sat only 70 mV below vdd at ff_hot, where leakage and not the mirror set the current.

Sizing
------

sizing/bias.tcl netlists the cells into a scratch folder and sizes the bias in ngspice runs, 20 of them in the last ``make size``.

1. The divider ratios are read from the schematic: each stage is one unit, and its ratio is the input's fingers over the output's. A stage drawn from two units is refused.
2. One .op run at tt gives the reference current I, the current of copy.
3. The number of fingers of the nbias diode is k = I / (8 x 8 x Iu), rounded and at least two, with Iu the typical value of bias_sink_current in the datasheet. nbias_diode must be one finger, and nbias_boost gets the other k - 1. The prediction of Iu is I / (64 k).
4. One .op run at ff_hot holds the leakage of kick, with pgate's voltage across it and its gate at 0 V, under 1 % of the reference current. It is lengthened from 4 um to 8 um and 16 um until it is.
5. Six .op runs give the drain-source voltage of every reference and mirror device over Vt at each corner, and refuse a design under 4 Vt. The triode stack, which is a resistor by design, and nbias_diode, whose drain is its gate, are not in this list. The same runs give the filter outputs' level, and an .ac run at 1 kHz gives the capacitance on each output.
6. The slew time of the joined outputs at each corner is C (0.5 V - level) / (n k Iu), with C the two outputs' capacitance and n the 11 sinks. At tt it is 2.26 ms.
7. A transient run of the bias cell alone at each corner gives the time at which nbias first reaches its final level, the end of the boost and the release. The boost lasts from the first to the second. The width of timer_cap is scaled so that the shortest boost over the corners is at least twice its slew time, rounded up to 0.5 um, and the six runs are repeated until the width no longer changes, at most four times. A release later than 25 ms is refused.
8. Before anything is written, the predicted Iu must lie within 1.5 times of the typical value of bias_sink_current, and the gate area of all the cell's devices must stay within the detector's budget of 10,000 um2. That area is a lower bound on the drawn cell, 1569 um2 for the present sizes.

The margin of two over the slew time is set by the start bench, not by the slew model alone. The model leaves out the slower end of the slew, where the sinks leave saturation near the outputs' level. With the timer capacitor at 9 um, 10.5 um and 12 um, schematic runs of the start bench over eight phases found sf_cold never settling at 9 um, settling only at 61 ms at 10.5 um, and within 28.2 ms at 12 um, so the boundary lies at a ratio of about 1.4 in the model. These runs are not in the repository.

``make check-bias`` holds the predicted Iu against a fresh run of the bias bench at tt on the schematic netlists, within a factor of 1.5, and fails when the schematic's sizes differ from the sizing record. It also runs the start bench at tt and phase 0 on the schematic netlists, and holds the predicted release within a factor of 1.5 of the bench's.

Bench
-----

benches/bias.sp runs flicker_bias and flicker_lpf with the filter sinks as the load on nbias, and the comparator's tail on pbias on its own supply. vdd ramps from 0 V to the corner's voltage in 1 ms with the input at 0.5 V, and every figure is read 200 ms later, so the reference must start by itself. The currents are averaged over the last 10 ms of the run. Read at the run's last time point, where ngspice cuts the step to meet the end, Iu at tt came out 4.6 % low while every node voltage stood still. The bench prints the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - iu_pa
     - current from the input over the 11 units
   * - reference_pa, copy_ratio
     - current of one finger of nbias_diode, from a replica with nbias on its gate and drain, and Iu over it
   * - margin_vt
     - least drain-source voltage of the reference and mirror devices over Vt
   * - drain_vt, drop_vt
     - the lower filter output, and the input minus the higher one, over Vt
   * - idd_na, tail_na
     - current of flicker_bias from vdd, and of the comparator tail
   * - kick_leak_pa
     - leakage of a copy of kick with pgate's voltage across it
   * - source_mv
     - voltage of the node source

benches/bias_start.sp runs the same cells and loads through the start sequence. vdd ramps from 0 V to the corner's voltage in 1 ms with the input at 0.5 V and the 100 Hz flicker already running at the phase given by the bench parameter phase. Both filter outputs start at 0.5 V, the input's level. The deck sets them with .ic and without uic, so that the operating point at t = 0 holds them there with the rail at 0 V and every other node agrees with them. With uic the fast output jumped to about 0.8 V in the first microseconds. The run lasts 140 ms. The bench parameter step, 0 unless a run sets it, steps vdd at 100 ms. The rows start_release, start_falls, boost_rises and start_ready run it at eight phases a period, 0 to 315 degrees, at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - start_ms
     - first rise of start through half of vdd
   * - boost_ms
     - last rise of boost_n through half of vdd, the end of the boost
   * - release_ms
     - last fall of start through half of vdd, or the end of the run if start never falls
   * - start_falls, boost_rises
     - falls of start and rises of boost_n after start first rises, 1 each unless the sequence re-triggers
   * - slow_offset_mv
     - the slow output 1 ms after the release, less its mean from 60 ms to 100 ms
   * - fast_initial_v, slow_initial_v
     - the filter outputs at t = 0
   * - t_ready_ms
     - the first time after which fast minus slow changes sign exactly twice in every flicker period to the end of the run

bin/ready finds t_ready in the waveform that the deck writes (lib/gaiter/ready.tcl). It takes the flicker periods from the rising crossings of the input through its mid-level and counts the sign changes of fast minus slow in each. A change counts only when the difference crosses from one side of a band of plus and minus 2.5 mV to the other, half the least hysteresis of the comparator that follows. t_ready is the first change of the first period of the final stretch in which every period has exactly two, and that stretch must hold at least three periods. Since the periods start where the input rises, t_ready can be up to a period later than the first change after which every span of a period holds two, which errs on the side of the row. A run whose difference has not settled by its end gets the end of the run, 140 ms, as t_ready, which fails the row, and bin/ready says so on standard error. An empty or unreadable waveform, or one with fewer than three flicker periods, makes bin/ready exit with 1 and leaves the row without a figure, which fails as well. A change is dated where the difference leaves the band on its new side, as the comparator would see it. Dated at its last zero crossing instead, a difference that lingered near zero while the outputs were joined gave a change before the release. tests/ready.test holds it against a hand count of the sign changes of a short RC deck, tests/cases/ready/filters.sp.

Results
-------

All figures are from the extracted cells in the ``signoff run`` of ``make test``, unless a row names another run. idd is at the corner's own vdd, and output is the lower of the two filter outputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iu (pA)
     - Iu / tt
     - copy ratio
     - margin (Vt)
     - idd (nA)
     - output (V)
   * - tt
     - 6.118
     - 1
     - 1.016
     - 11.4
     - 19.9
     - 0.2476
   * - ss_cold
     - 4.131
     - 0.675
     - 0.980
     - 5.68
     - 14.5
     - 0.1428
   * - ff_hot
     - 9.291
     - 1.519
     - 1.122
     - 8.83
     - 27.1
     - 0.4044
   * - sf_cold
     - 4.529
     - 0.740
     - 0.976
     - 4.14
     - 16.1
     - 0.1073
   * - fs_hot
     - 8.323
     - 1.360
     - 1.090
     - 7.61
     - 25.1
     - 0.4362
   * - fs_cold
     - 5.110
     - 0.835
     - 0.996
     - 7.42
     - 17.5
     - 0.2285

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - Figure
     - Status
   * - bias_iu_typical
     - 4.6 pA to 9.0 pA at tt
     - 6.118 pA
     - met
   * - bias_iu_least, bias_iu_greatest
     - 3.68 pA or more, 10.8 pA or less
     - 4.131 pA (ss_cold), 9.291 pA (ff_hot)
     - met
   * - iu_low_ratio, iu_high_ratio (goals)
     - 0.8 to 1.2 times tt
     - 0.675 (ss_cold), 1.519 (ff_hot)
     - not met, pending
   * - bias_copy
     - 0.85 to 1.15
     - 0.976 (sf_cold) to 1.122 (ff_hot)
     - met
   * - bias_margin
     - 4 Vt or more
     - 4.14 Vt (sf_cold, ndivide_out)
     - met
   * - bias_sink_drain
     - 4 Vt or more at sf_cold
     - 4.56 Vt (107.3 mV)
     - met
   * - bias_drop
     - 2 Vt or more at fs_hot
     - 2.15 Vt
     - met
   * - bias_current
     - 30 nA or less at 0.9 V and 1.1 V
     - 27.1 nA (ff_hot, 1.1 V)
     - met
   * - start_release
     - 25 ms or less at eight phases
     - 20.79 ms (ss_cold, phase 0)
     - met
   * - start_falls, boost_rises
     - exactly 1 at eight phases
     - 1 in all 48 runs
     - met
   * - start_ready
     - 35 ms or less at eight phases
     - 32.14 ms (ss_cold, phase 315)
     - met
   * - bounding box
     -
     - 2615.1 um2
     -
   * - extracted wiring capacitance
     -
     - 262.9 fF
     -

The cut-offs on this bias at tt after extraction were 89.7 Hz and 9.94 Hz. The sizing run predicted 6.036 pA and ``make check-bias`` ran the bench at 6.127 pA on the schematic.

Start sequence
--------------

The timing below is from the start bench on the extracted cells at eight flicker phases a corner, in the run ``signoff sim signoff/flicker_clock.toml bias_start --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold --at phase=0,45,90,135,180,225,270,315``, the start-bench line of ``make corners``. Start, the end of the boost and the release moved by at most 0.13 ms over the phases, and the table gives their latest times. Every run had one fall of start and one rise of boost_n.

.. list-table::
   :header-rows: 1

   * - Corner
     - start (ms)
     - end of boost (ms)
     - release (ms)
     - slow output 1 ms after release (mV)
     - t_ready (ms)
     - latest t_ready at phase
   * - tt
     - 2.76
     - 8.42
     - 12.76
     - -52.3 to 11.9
     - 12.58 to 24.48
     - 225
   * - ss_cold
     - 2.37
     - 14.53
     - 20.79
     - -33.6 to 6.5
     - 20.66 to 32.14
     - 315
   * - ff_hot
     - 2.95
     - 4.90
     - 7.31
     - -49.1 to 14.9
     - 7.19 to 20.80
     - 0
   * - sf_cold
     - 1.68
     - 11.38
     - 15.79
     - -49.3 to 8.4
     - 15.80 to 28.32
     - 90
   * - fs_hot
     - 2.64
     - 5.32
     - 8.67
     - -57.4 to 16.1
     - 8.50 to 22.01
     - 315
   * - fs_cold
     - 3.19
     - 12.95
     - 18.34
     - -42.9 to 9.3
     - 18.11 to 29.58
     - 45

The release runs longest at ss_cold and shortest at ff_hot, as the filters need. t_ready falls either just after the release or about a period later, depending on whether the first change after the release is followed by a second within the same flicker period. The latest, 32.14 ms at ss_cold, leaves 2.86 ms below the row's 35 ms. The review of the start sequence found 32.29 ms at ss_cold and 310 degrees on the schematic, between two of the eight phases. In some runs t_ready comes up to 0.26 ms before the release. The join opens gradually as start falls, and the outputs part before start crosses half of vdd, where the release is read.

The slow output sits below its settled mean after the release at most phases. The boost, with its margin of two over the slew time, carries the joined outputs 33 mV to 85 mV below their level on the schematic, and they have not come back by the release (Design review, section "Review of the start sequence").

The band of Iu
--------------

Iu is held to 0.8 to 1.2 times its value at tt at every corner by the goals iu_low_ratio and iu_high_ratio. This design gives 0.675 to 1.519 and the band is listed in signoff/pending. Three designs were tried, each measured at the six corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Current against tt
   * - nfet_01v8 core with the stacks at the edge of moderate inversion (units of W = 0.42 um, five and four in series), pfet_01v8_lvt mirror of L = 8 um
     - study/bias_nfet_core.sp, reference current
     - 0.38 (sf_cold) to 1.89 (fs_hot); no operating point at ss_cold, where the unit's model stops
   * - the same core in pfet_01v8_lvt, with an nfet_01v8 mirror
     - study/bias_pfet_core.sp, reference current
     - 0.43 (fs_cold) to 1.60 (fs_hot)
   * - this design, with stacks of fifteen and ten units of W = 0.5 um and a pair of L = 20 um
     - benches/bias.sp, Iu on the extracted cells
     - 0.675 (ss_cold) to 1.519 (ff_hot)

The analysis behind them is this. The current of this kind of reference follows mu Cox Vt squared, which with the nfet_01v8 model's mobility exponent of about -1.8 should vary by only a few percent over 0 C to 70 C. In trial runs that are not in the repository, with ideal mirrors, it rose 1.2 to 1.36 times from 0 C to 70 C at tt, and the rise shrank only as the stacks went further into strong inversion, where the control stack's gate needs more headroom than 0.9 V leaves at ss_cold and the current needs still longer stacks. In the same trials the PTAT voltage of the pair moved by about 3 mV between sf and fs at 27 C, since the model's subthreshold slope and body effect do not match, and the current moved about 5 % for each mV of it. The review of this design found the reference current at 0.70 to 1.37 times tt on the schematic netlists, with the divider and the nbias diode adding 0.88 to 1.12 more from the drain voltages of their outputs.

The plan's fallback, about 2.2 times the gate area of the filter unit, is not applied. The pseudo-resistor dominates the filter offset (2.39 mV of threshold sigma against 1.17 mV from the sink, see below), so the fallback means a pseudo-resistor of about 53 um at L = 0.25 um. That lowers the drop at fs_hot by about n ln 2.2, or 1 Vt, from the 2.15 Vt measured here, and so would break bias_drop. A longer pseudo-resistor raises the drop but lowers the output at sf_cold, and the filter rule would have to size both against the real bias at each corner. This is left open.

Start-up
--------

In the bench the reference starts at all six corners from a 1 ms ramp. In the review's runs on the schematic netlists with the start-up device held off, the reference stayed off at tt, ss_cold, sf_cold and fs_cold, and started from leakage alone at ff_hot and fs_hot. The planted fault no_start_up takes the start-up device's drain off pgate in the schematic and the layout, and its entry fails bias_iu_typical at tt, which the faults check of ``make test`` confirmed.

The review of the bias cell found that kick turns off before the reference has settled, and the reference current then dips to 0.09 nA at fs_cold before it recovers, so Iu settled within 5 % only 3.9 ms to 7.2 ms after the ramp. The start sequence allows for this, since its timer charges from the same reference and the sizing rule times the boost from the moment nbias first reaches its final level.

The planted fault start_stuck takes the drain of release_detect off start in the schematic and the layout, so that only release_load drives start and the outputs stay joined. Every run of its entry then finds no sign change of the difference and gets the end of the run as t_ready, so the row start_ready fails.

Mismatch
--------

``make mismatch`` runs the lpf bench on the extracted cells over 30 mismatch samples at tt and compares the sigma of slow minus fast with a Pelgrom hand calculation (lib/gaiter/pelgrom.tcl). The kit's threshold coefficients are 5.856 mV um for pfet_01v8 and 3.356 mV um for nfet_01v8, which give 2.39 mV for the pseudo-resistor and 1.31 mV for the sink. With slope factors of 1.298 and 1.457 from an .op run, the hand calculation gives 2.79 mV for ten fast units and one slow, and the 30 samples of the last ``make test`` gave 2.33 mV, a ratio of 0.83. Before the start sequence was added, with other devices in the netlist and so other draws, the same 30 samples gave 2.84 mV. For 30 samples, the chi-square bounds put a sampled sigma within 0.74 to 1.26 times the true one at 95 % confidence, and both ratios lie inside.

The same samples moved Iu from 4.17 pA to 10.89 pA (sigma 1.87 pA), and the fast cut-off from 60 Hz to 162 Hz. The divider's small units and the reference core set this, and no row holds it yet.

Limits of this step
-------------------

The band of Iu is not met. The schematic draws the mirror fingers as nf, while the layout draws each finger as its own device. In the kit the corner shift of the threshold scales with a device's total width, so the schematic netlist's divider ratio moves 0.88 to 1.12 times over the corners, and the extracted one far less. Sizing and ``make check-bias`` use the schematic.

The boost is timed against the slew model with a margin of two, and not against the level that the slow output has reached when the boost ends. The timer keeps much of its charge through a supply outage, so a restart runs with a short boost or none. After an outage of about 100 ms with the input present, in which the filter outputs rise towards the input, the clock comes back well after 50 ms. This restart fails, and clock_start holds only for a power-up from a discharged chip (Design review, section "Review of the start sequence").
