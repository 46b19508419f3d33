Design review
=============

These tables follow each finding of the plan's review, the cases of the second review of the plan, the reviews of the filter cell, the bias cell and its start sequence as built, the review of the bench runner of the tool, the review of the comparator and the Schmitt trigger, the review of the divider and the clock bench, and the review of the datasheet reader, the run limit and the signals. A finding is closed by a test or a sign-off item where one exists; where the part is not built yet, the step that builds it is named and the case stands in signoff/pending.

Severity is the review's own: serious findings change the plan or a limit's outcome, minor ones change a rule or a margin.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Level shifter sized at its strongest corner
     - A pull-down sized to three times the pull-up at sf 0 C gave 0.1 times at fs 0 C, and the latch never flipped.
     - serious
     - The corner fs_cold is in the specification. The pull-down is sized there, the ratio is checked at every corner, the pull-up is weakened with a long channel, and the planted fault is set against fs_cold.
     - Step 7: spec:shifter_edges at fs_cold and ss_cold, and the pull-down fault. Pending now.
   * - Offset budget given to the comparator alone
     - A slow unit of W = 0.5 um and L = 0.25 um gave 15 mV sigma of filter offset, against an upward difference peak of about +20 mV.
     - serious
     - The filter units, sinks and comparator share 5.5 mV sigma. The pseudo-resistor has at least 6 um2 of gate area, which sizing/lpf.tcl takes as its starting width (24 um at 0.25 um). The sink is 8 um2.
     - The width rule in sizing/lpf.tcl. The filter offset was 2.88 mV sigma in the review's Monte Carlo run of 40 samples at tt (see below). The chain Monte Carlo of step 4 and spec:clock_edges_mismatch, pending.
   * - The W rule could not be drawn as units
     - A writer that sets only W, L and nf gives one wide device or ten fingers, which moved the fast output 188 mV and 38 mV from the slow one.
     - serious
     - The rule picks an integer count of at least one. The fast filter is the instance vector xfast[9:0] and the slow one xslow[0:0], and the schematic writer sets the vector's range.
     - tests/xschem.test (count), tests/sizing.test 5.1 and 5.2 (the netlist's count against the rule's), the lpf bench's DC levels over the corners, and the DC-window test of step 3.
   * - The clock started too late at power-up
     - With both outputs at 0.5 V before the bias runs, the slow output falls at Iu / C, and the first useful difference came at 72 ms to 122 ms.
     - serious
     - flicker_lpf has the port start, which joins the slow output to the fast one through an nfet switch. flicker_bias drives it. The clock_start row ramps vdd from 0 V with the flicker present.
     - study/lpf_start.sp shows the join. spec:clock_start in steps 3, 5 and 6, pending.
   * - The W-rule fault might not fail what it must
     - With the sink current held, width hardly moves the cut-off, so an inverted width could pass the row.
     - serious
     - The rule is the unit count, so the inverted rule gives the fast filter one unit. check-cutoff holds the prediction against the .ac run and against the datasheet target.
     - The fault inverted_w_rule, which ``gaiter size`` now refuses, and the faults one_fast_unit (spec:lpf_fast_cutoff) and one_fast_unit_check (make check-cutoff), in which the rule writes one fast unit while its record keeps ten.
   * - The first step held about ten deliverables
     - The tool core, sizing, a bias reference, two layouts, the bench, CI and a fault in one step.
     - serious
     - The plan has nine steps, and the first takes only the filter cell with its sink gate as a port.
     - This step built only flicker_lpf.
   * - The sink loses control at fs 70 C
     - The drop across the pseudo-resistor is smallest there.
     - minor
     - sizing/lpf.tcl measures the drop at fs_hot and ff_hot and refuses a unit whose drop at fs_hot is under 2 Vt. The plan's rule of 1.5 pA per square is not kept (see the filter cell review below).
     - sizing/lpf.tcl, printed by make size.
   * - The accumulation capacitor falls with its voltage
     - From 4.4 pF at 0.5 V to 2.3 pF at 0.05 V for 600 um2.
     - minor
     - The cut-off model takes the capacitance at the output's DC level at tt.
     - sizing/lpf.tcl. tests/sizing.test 6.1 holds the capacitance at 0.5 V of 100 um2 between bounds from the model's oxide thickness, and 6.3 holds it against a transient ramp.
   * - The comparator's pfet pair has little headroom at sf_cold
     - 13 nA at 0.8 V for W = 14 um and L = 0.5 um.
     - minor
     - L of 0.25 um or less, or pfet_01v8_lvt, with 0.1 V across the tail at sf_cold.
     - Step 4.
   * - A wider unit does not raise the lowest output at sf 0 C
     - A 0.4 V drop rule cannot be met by width.
     - minor
     - The rule is a sink drain of at least 4 Vt at sf_cold from a .op run, and sizing/lpf.tcl widens the unit until it holds.
     - sizing/lpf.tcl (0.102 V against 0.094 V in the sizing run).
   * - Thin inverter and wide pull-down leak at ff 70 C
     - 5 nA per um at L = 0.15 um, 0.12 nA per um for the pull-down.
     - minor
     - The inverter uses L of 1 um or more, and the pull-up is weakened instead of widening the pull-down.
     - Step 7.
   * - The 15 mV stretch row will probably fail
     - The upward peak scales to about 6 mV.
     - minor
     - None. It is a stretch row, measured and printed. The review of the filter cell found an upward peak of +7.9 mV to +8.5 mV at 15 mV.
     - Step 5, clock_edges_shallow.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 34 28 20

   * - Case
     - What was run or read
     - Outcome
     - Covered by
   * - 1. A false edge at power-up passes clock_start
     - Read, and run on the clock counter's test waveforms. The case held for the plan, whose clock_start took the first crossing of clk.
     - Fixed. The clock bench takes first_edge_ms as the first edge after which every flicker period gives one clock edge and the next edge comes one period later, judged once vdd has settled. The review of the divider and the clock bench found the first form of this rule too lenient (below).
     - tests/clock.test, spec:clock_start.
   * - 2. The cut-off rows can be met with the bench's bias
     - Read. The lpf bench feeds nbias from its own 6 pA reference, so the rows say nothing of the bias that the detector will make.
     - Not built yet. The cut-off rows are met now on the bench's bias. Once flicker_bias exists, the lpf bench and check-cutoff take nbias from it with all the detector's loads.
     - The pending row of detector_current, step 3.
   * - 3. Start-up help ends when the bias settles
     - study/lpf_start.sp at tt: with the help released at 2 ms, the slow output was 182 mV above its final level at 40 ms to 50 ms, and slow minus fast was still 11.5 mV at 150 ms to 200 ms against 7.3 mV when the join was held to 40 ms.
     - The case held. flicker_lpf has the port start now. Releasing it is flicker_bias's job, and the review of the filter cell found that the release time matters (below).
     - The pending row of clock_start, step 3.
   * - 4. The schematic writer can't write the unit count
     - Read and tested.
     - Fixed. lib/gaiter/xschem.tcl sets the range of a named instance vector, and check-cutoff holds the netlist's unit count against the count that the rule chose.
     - tests/xschem.test, tests/sizing.test 5.1 and 5.2.

Review of the filter cell
-------------------------

The change under review was flicker_lpf as sized here: the unit of 24 um by 0.25 um over 4 fingers with its 2 um by 4 um sink at 6 pA, 21.69 um by 20 um capacitors, the start switch, and the plan's 1.5 pA per square rule set aside. The reviewer saw only the requirements and the change, and ran schematic-level decks with junction areas and the bench's bias. Those decks are not in the repository.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Finding
     - Case and run
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The first clock edge depends on when start is released
     - Before power-up the unbiased outputs float to 0.27 V (sf_cold) to 0.49 V (fs_hot). With an ideal comparator tripping at +5 mV, releasing the join at ss_cold gave the first edge at 102 ms (release at 15 ms), 31.5 ms (30 ms) and 52.1 ms (43 ms). The window is about 31 ms to 42 ms, and offset narrows it.
     - serious
     - Left to flicker_bias, which times the release. The review's proposal is to pull fast low for the first 5 ms with a second long nfet and then join, which gave 21.9 ms at all six corners with release at 15 ms, and moved fast down 0.78 mV at ff_hot when off. It is not added to the cell in this step, because its timing and its offset belong to the bias design.
     - The pending row of clock_start, step 3.
   * - Slow and fast separate under flicker
     - At 50 mV the mean of slow minus fast was +6.1 mV to +8.6 mV over tt, sf_cold, fs_hot and ff_hot, with upward peaks of +19.2 mV to +21.9 mV.
     - minor
     - None now. The plan's +20 mV peak already holds this. A slightly stronger slow sink would add margin at a cost to the 15 mV case.
     - Steps 4 and 5, the clock rows.
   * - The bench's reference is not saturated at ff_hot
     - nbias is 61 mV there, 2.1 Vt, so each sink carries 6.56 pA instead of 6 pA. A sink with its gate at 0 V still carries 1.59 pA at ff_hot.
     - minor
     - flicker_bias must hold its reference device in saturation, and any gate-at-0 nfet on fast or slow must be long.
     - Step 3.
   * - Junction leakage at 70 C
     - With the model's junction values the slow output sat 0.33 mV to 0.35 mV below fast at ff_hot and fs_hot, against 0.005 mV at tt. A schematic without junction areas shows none of it.
     - minor
     - Sign-off simulates the extracted netlist, which has the drawn junctions. check-cutoff uses the schematic netlist, whose cut-off the junctions do not move.
     - spec:lpf_fast_cutoff and spec:lpf_slow_cutoff on the extracted netlist.
   * - Sink control at fs_hot rests on a 2 Vt drop
     - At fs_hot the fast cut-off was 58.8 Hz, 91.1 Hz and 165 Hz at 3 pA, 6 pA and 12 pA (drops of 1.35, 2.02 and 2.83 Vt).
     - minor
     - sizing/lpf.tcl now refuses a unit with less than 2 Vt of drop at fs_hot.
     - sizing/lpf.tcl.
   * - The plan's 1.5 pA per square cannot hold with the other bounds
     - study/lpf_drop.sp at sf_cold, 6 um2 at L = 0.25 um: the output was 0.117 V, 0.096 V and 0.074 V at 3 pA, 6 pA and 12 pA, and -0.003 V at the 144 pA that the rule asks for. At L = 0.22 um the drop at fs_hot fell under one thermal voltage.
     - minor
     - The rule is replaced by the two measured bounds it stood for: 4 Vt at the sink drain at sf_cold and 2 Vt of drop at fs_hot.
     - sizing/lpf.tcl.

The review also ran cases that held. The off start switch carried 4e-20 A at ff_hot. The release step moved both outputs alike by under 0.25 mV. The filter offset was 2.88 mV sigma over 40 mismatch samples at tt and 2.96 mV over 20 at sf 0 C, against 2.80 mV from the kit's Pelgrom coefficients, which leaves about 4.7 mV sigma for the comparator. The cut-offs over the six corners were 87.1 Hz to 101.4 Hz and 9.6 Hz to 11.2 Hz with junction areas. The models hold no gate current, so the comparator's gate leakage was estimated only, at a few fA.

Findings of the plan's review of bias and start-up
--------------------------------------------------

The plan's review of its section on bias and start-up had five serious findings. Findings 2, 3 and 4 belong to the bias cell, and findings 1 and 5 to its start sequence.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Outcome
     - Covered by
   * - 1. The start timer did not track the filters
     - Fixed. The timer's charging current and both thresholds come from the bias, so the release runs from 7.3 ms at ff_hot to 20.8 ms at ss_cold, longest where the filters are slowest. The width of the timer capacitor is sized so that the boost lasts at least twice the joined outputs' slew time at every corner.
     - The rows start_release and start_ready of the bench bias_start at six corners and eight flicker phases, and the fault start_stuck. Then spec:clock_start, pending.
   * - 2. A diode-connected reference cannot meet a 4 Vt saturation rule
     - Fixed as the plan says. nbias_diode is bounded by its copy error, 0.976 to 1.122 after extraction, and every other reference and mirror device keeps 4.14 Vt or more.
     - The rows bias_copy and bias_margin of the bias bench.
   * - 3. A 1.6 times spread of Iu eats the offset budget
     - Not met. Iu moves from 0.675 to 1.519 times tt after extraction, wider than the 1.6 times of the finding. Three attempts are recorded in the flicker_bias description, section "The band of Iu", and the fallback of a larger filter unit is not applied because it would break bias_drop.
     - The goals iu_low_ratio and iu_high_ratio, pending with their best figures. The chain Monte Carlo of the comparator step.
   * - 4. The top of the Iu window breaks the sink-drain rule at sf_cold
     - Met on the real bias, because Iu falls at sf_cold. The sink drain sat at 107.3 mV (4.56 Vt) with Iu = 4.53 pA after extraction.
     - The row bias_sink_drain.
   * - 5. The difference at release is nil by construction
     - The bench does not judge the difference at release. It measures t_ready, the first time after which fast minus slow changes sign twice in every flicker period, and reports the slow output's distance from its settled mean 1 ms after release, at eight flicker phases.
     - The rows start_release and start_ready of the bench bias_start.

Review of the bias cell
-----------------------

The change under review was flicker_bias as sized here, with flicker_lpf as its load and the join switch lengthened to 4 um. The reviewer saw only the requirements, the plan's section and its review, and the two schematic netlists, and ran its own decks on them with the project's simulator settings. Those decks are not in the repository. Its figures come from the schematic netlists. The layout was drawn while the review ran, from the same netlist, and the review saw none of it.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Finding
     - Case and run
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Iu leaves the 0.8 to 1.2 band
     - Iu was 6.130 pA at tt and 0.636 (ss_cold) to 1.596 (ff_hot) times that at the other corners. The reference current moved 0.703 to 1.368 times, the divider 0.878 to 1.118 and the nbias copy 0.893 to 1.113. The control stack sat at its threshold (0.552 V against 0.563 V at tt).
     - serious
     - The review proposed a control stack further in strong inversion, or the plan's fallback. The first needs more gate voltage than 0.9 V leaves at ss_cold and longer stacks, and the fallback breaks bias_drop (the flicker_bias description, section "The band of Iu"). Left open.
     - The goals iu_low_ratio and iu_high_ratio, pending.
   * - Fingers drawn as nf move with the corner
     - The kit scales the corner shift of the threshold by a device's total width, so the pfet divider stage moved 0.877 to 1.135 with nf and 0.998 to 1.008 with separate fingers. Iu with separate fingers still ran from 0.676 to 1.508 times tt.
     - minor
     - None in this step. The layout draws each finger as its own device, so sign-off sees the smaller error. The schematic keeps nf, and sizing and check-bias see the larger one.
     - The extracted figures of the bias bench. Listed under the limits of the flicker_bias description.
   * - The nbias copy error leaves little room at ff_hot
     - Sink over diode finger was 1.134 at ff_hot and 0.981 at fs_hot on the schematic.
     - minor
     - None needed for the row. After extraction it was 1.122.
     - The row bias_copy.
   * - The start-up kick ends early
     - The reference started at all six corners from 1 ms, 3 ms, 10 ms and 100 ms ramps, but after the kick the reference current fell to 0.089 nA at fs_cold before it grew again, and Iu was within 5 % only 3.9 ms to 7.2 ms after the ramp (21.6 ms for a 10 ms ramp at fs_cold). With the kick held off, the reference stayed off at tt, ss_cold, sf_cold and fs_cold.
     - minor
     - Left to the start sequence of the next step, whose timing depends on it. The review proposed a longer kick.
     - The bias bench starts from a ramp at every corner, and the fault no_start_up fails bias_iu_typical.
   * - Off devices on picoampere nodes
     - At ff_hot the kick device drew 0.609 pA from pgate against a reference current of 4.9 nA, and a copy of the join carried 10.4 fA with 10 mV or 50 mV across.
     - none
     - None. Every such device is W = 0.42 um and L = 4 um.
     - kick_leak_pa in the bias bench, and the sizing rule's leakage step.
   * - Current from vdd
     - 13.86 nA (sf_cold, 0.9 V) to 27.08 nA (fs_hot, 1.1 V) on the schematic, and 28.47 nA for fs at 85 C and 1.1 V.
     - minor
     - None. A fix that raises the reference at the cold corners must keep the hot ones under 30 nA.
     - The row bias_current.
   * - Headroom and supply dependence
     - Every device kept 4 Vt. ndivide_out had the least, 4.52 Vt at sf_cold. Iu at tt was 5.722 pA, 6.130 pA and 6.476 pA at 0.9 V, 1.0 V and 1.1 V, since the three mirror outputs have 0.54 V, 0.44 V and 0.31 V across them.
     - minor
     - None in this step. The review proposed a pfet_01v8_lvt second divider stage and matched mirror drains.
     - The rows bias_margin and bias_current, and the bias bench at the crossings (Crossings, section "Bias bench").
   * - A supply step of 0.1 V at tt
     - Steps between 0.9 V, 1.0 V and 1.1 V in 1 us moved the reference current between 3.475 nA and 4.368 nA, and Iu came back within 1 % about 1 ms later. The kick node moved by 61 mV and did not turn the kick on.
     - none
     - None.
     - The start bench of the next step repeats this case.
   * - Simulator settings
     - Without ngbehavior=hsa, nf devices are binned on their total width and Iu at tt read 11.9 pA.
     - minor
     - gaiter's runner and study/run write the setting. signoff's runs at tt gave 6.12 pA, in line with the setting.
     - tests/ngspice.test for the runner.

Review of the start sequence
----------------------------

The change under review was the start sequence of flicker_bias as sized here, with the timer capacitor at W = 16 um and the boost margin of two, the start bench and the measurement of t_ready. Two fresh reviewers saw only the requirements (the issue that asked for the sequence, the plan's section on bias and start-up and findings 1 and 5 of its review, the specification's limits and the start rows) and the change. Both ran their own decks on the schematic netlists, and those decks are not in the repository. The layout was drawn before the second review ran, from the same netlist, and neither review saw it. One more review was started between these two and stopped before it reported, and nothing of it is used.

The first review's decks lacked the simulator setting ngbehavior=hsa, so its devices were binned on their total width and Iu at tt read 11.7 pA against about 6 pA with the setting. Its figures are therefore not quoted. Its written findings were lost when the machine's temporary files were cleared, and with them its severities. The findings below, on the bench and the measurement, do not depend on the binning and were carried into the change.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Finding
     - Fix
     - Covered by
   * - The bench read the release as the last fall of start, so a start that rose and fell again, or a second boost, would pass unseen.
     - The bench counts the falls of start and the rises of boost_n after start first rises.
     - The rows start_falls and boost_rises, 1 each.
   * - The slow output's settled mean was taken from 60 ms to 100 ms, and the supply step came at 60 ms.
     - The step moved to 100 ms and the run to 140 ms.
     - slow_offset_mv of the start bench, and the supply step in Crossings, section "Supply step".
   * - With .ic and uic the outputs did not start at the input's level. The fast output jumped to about 0.8 V in the first microseconds.
     - The deck sets .ic without uic, and the operating point holds both outputs at 0.5 V with the rail at 0 V.
     - fast_initial_v and slow_initial_v, 0.5 V in every run of the start bench.
   * - While the outputs are joined their difference wiggles about zero by microvolts, and a bare count of its zero crossings can find two in a period.
     - A change counts only when the difference crosses the band of plus and minus 2.5 mV.
     - tests/ready.test 1.2 and 2.3, and the fault start_stuck, which fails start_ready.
   * - The boost pulled the joined outputs well below their level, and the review proposed ending it by the slow output's level rather than by the slew model.
     - Not done in this step. The second review found the same, see below.
     - The row start_ready.

The second review ran ss_cold, sf_cold and ff_hot at the eight phases, extra phases near each worst case, tt at phase 0, and supply steps of 0.1 V. It also ran diagnostic cases with the circuit or the sources changed: start held high, an ideal join, a 5 ms ramp at ff_hot, a 10 ms outage at the cold corners, and the timer capacitor at W = 12 um. It ran nothing at fs_hot, fs_cold or the crossings, on the extracted cells or with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Finding
     - Case and run
     - Severity
     - Fix, or reason for none
     - Covered by
   * - t_ready can be dated before the release
     - A change was dated at the last zero crossing before the band edge, which can fall inside the join. At ff_hot with a 5 ms ramp the release came at 13.17 ms and t_ready read 10.84 ms. With the timer capacitor at W = 12 um, ff_hot at phase 180 read 5.96 ms against a release at 7.52 ms.
     - serious
     - Fixed. A change is dated where the difference leaves the band on its new side. On the extracted cells t_ready now comes at most 0.26 ms before the release, where the outputs part as start falls. Changes before the release are not ignored, since that parting is real.
     - tests/ready.test 1.1 and 1.3, and the hand count of ready 7.1.
   * - The boost carries the outputs below their level
     - The boost ended 4.3 ms (ss_cold), 2.7 ms (sf_cold) and 0.2 ms (ff_hot) after the joined outputs first reached their level, and by then they sat 85.2 mV, 76.8 mV and 32.9 mV below the slow output's settled mean, averaged over the phases. At release they were still 10.9 mV, 13.9 mV and 18.5 mV low. With the timer capacitor at W = 12 um the worst t_ready over eight phases fell from 32.12 ms to 28.15 ms.
     - minor
     - Not applied. The review proposed a boost margin near one, or ending the boost on a level that the bias sets, and a sizing check of the slow output at release. In the sizing study behind the margin of two, sf_cold never settled at W = 9 um, so a shorter boost moves the design towards that edge. The study has to be rerun on the present bench before the margin is lowered.
     - The row start_ready.
   * - t_ready is a step function of the phase
     - t_ready jumps by about a period between neighbouring phases, where the first change after the release loses its partner in the same period. At ss_cold it was 21.79 ms at 300 degrees and 32.29 ms at 310 degrees, 0.17 ms later than the worst of the eight phases.
     - minor
     - None. The margin to 35 ms is 2.7 ms on the schematic, and the flicker_bias description gives the worst t_ready with its phase.
     - The row start_ready at eight phases.
   * - t_ready can be late by up to a period
     - The periods start where the input rises. At ss_cold and phase 315 the first change after the release came at 28.45 ms, alone in its period, and t_ready read 32.12 ms.
     - minor
     - None. The error is on the side of the row, and the flicker_bias description states it.
     - The row start_ready.
   * - The release tracks the joined time constant
     - The release came 6.44 ms, 5.37 ms and 2.39 ms after the end of the boost at ss_cold, sf_cold and ff_hot, 1.2 to 1.8 joined time constants, and latest at 20.44 ms at ss_cold.
     - none
     - None. The fault of the plan's finding 1 is gone.
     - The row start_release.
   * - The slow output's offset at the changes of the sequence
     - At the end of the boost the slow output ran from -131.0 mV (ss_cold, phase 135) to -19.2 mV (ff_hot, phase 225) against its settled mean. 1 ms after the release slow_offset_mv ran from -52.3 mV (ff_hot, phase 0) to 17.2 mV (ff_hot, phase 180).
     - minor
     - None apart from the boost. The spread that remains is the flicker ripple on the joined outputs.
     - slow_offset_mv, printed and not judged.
   * - The timer keeps its charge through an outage
     - With vdd at 0 V for 10 ms the timer fell only from 0.900 V to 0.212 V at the cold corners. When vdd came back the boost was shortened at ss_cold and skipped at sf_cold. t_ready still came 20.2 ms and 10.8 ms after the return, since the outputs had hardly drifted. After about 100 ms without vdd, with the input present, the outputs rise towards the input and the restart fails to bring the clock within 50 ms.
     - minor
     - Open. The review proposed a long narrow nfet that discharges the timer while the reference is off. clock_start is held only from a discharged chip, and the start bench starts with the timer at 0 V.
     - None yet.
   * - The reference starts slowly at ff_hot
     - start rose at 4.13 ms after the 1 ms ramp, and at 8.81 ms after a 5 ms ramp, against 3.14 ms at tt.
     - minor
     - None. It spends about 3 ms of the 25 ms of start_release.
     - The row start_release, and the fault no_start_up.
   * - The join is weak while the outputs are high
     - At ss_cold the join's gate sees about 0.4 V while the outputs are near 0.5 V, and in the first 4.5 ms after start rose the fast output ran up to 70.1 mV below the slow one. The outputs merged by about 7 ms.
     - minor
     - None. The slew model of the sizing rule assumes joined outputs, and its margin of two covers this.
     - The row start_ready.
   * - The bench's initial state and settled mean
     - The outputs start at 0.5 V while the input starts up to 50 mV away from it, which settles before the bias starts. At ss_cold the slow output was still rising in the mean's window, and slow_offset_mv reads about 1.3 mV low there.
     - minor
     - None. No row judges slow_offset_mv.
     - slow_offset_mv of the start bench.
   * - Re-triggers, supply steps, the band and the join's leakage
     - start_falls and boost_rises were 1 in all 39 runs at the specification's conditions. A step of 0.1 V at tt left t_ready at 21.65 ms and raised the kick node by 17.2 mV. Band edges of 5 mV and 7.5 mV gave the same t_ready in every 1 ms ramp run. An ideal join moved the slow mean at ff_hot by 0.04 mV.
     - none
     - None.
     - The rows start_falls and boost_rises, and the supply step in Crossings, section "Supply step".

Review of gaiter run
--------------------

The change under review was the bench runner: ``gaiter read``, ``gaiter run`` and ``gaiter report`` with the datasheet's parameters, the worker pool, the deck header, the corners, the mismatch samples and the judgement, at commit 019f57e. One fresh reviewer saw only the requirements (the issue that asked for the runner, the plan's section on the tool and the project's rules for checks) and the change. It ran the runner on the detector's datasheet and on datasheets and benches of its own, and compared the deck headers and fc_fast_hz with ``signoff sim`` on the schematic at ss_cold, ff_hot and fs_hot. Those decks are not in the repository. It did not run ``-j 4`` or ``-j 8``, the whole test suite, the cace back end, the clock parameters, the extracted netlists or ``signoff run``.

For the runner a serious finding is one that gives a wrong figure or verdict that a designer would trust, and a minor one a gap, a margin or a message.

The headers matched signoff's line for line in the process section, the resistor and capacitor files, ``.temp`` and ``.param vdd``, and fc_fast_hz agreed with ``signoff sim`` at the three corners (69.279 Hz, 128.69 Hz and 124.25 Hz). ``-j 1`` and ``-j 3`` gave the same figures in the same order at the six corners.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Finding
     - Case and run
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A corner threw away a parameter's own supply and temperature
     - With ``--corner ss_cold,ff_hot`` clock_edges_055 planned 0.9 V and 1.1 V in place of 0.55 V, and clock_edges_wide_temp 0 °C and 70 °C in place of -40 °C and 85 °C. With a bare process only the first temperature of a range without a typical value was run.
     - serious
     - Fixed. A corner of the limits file sets temperature, vdd and params only where the parameter gives none of its own, and a bare process replaces only the process.
     - tests/bench.test 1.10 and 1.10.1.
   * - The typical value under mismatch was a random sample
     - ``--samples 5`` on lpf_fast_cutoff showed 59.5 Hz at typical, the draw of seed 1, where the nominal run gives 93.91 Hz.
     - serious
     - Fixed. Each point has a nominal run with the mismatch switch off, and the typical value comes from it.
     - tests/bench.test 2.4 and 3.1, tests/report.test.
   * - Mean and sigma mixed the conditions into the mismatch
     - Ten samples at each of 0, 27 and 70 °C gave a sigma of 25.3 mV where each point had 4.93 mV.
     - serious
     - Fixed. Mean and sigma are taken over the samples of each point, and the point with the largest sigma is reported.
     - tests/report.test.
   * - A bench's own .param default overrode the condition
     - A divider bench with ``.param vdd=1.0`` printed 0.5 V at the 0.9 V, 1.0 V and 1.1 V runs, so the 1.1 V run that should miss passed. benches/bias_start.sp holds ``.param step=0`` in the same way.
     - serious
     - Fixed. The conditions are written before the bench's ``.end``, as signoff writes them.
     - tests/bench.test 1.13 and 2.4.1.
   * - A figure printed twice kept its last value
     - A bench printing out_v = 2.0 and then 0.5 against a maximum of 1.0 passed.
     - serious
     - Fixed. A run that prints a figure of its spec more than once fails.
     - tests/bench.test 1.14.
   * - No run has a limit, and a stopped command leaves ngspice running
     - A bench with an endless control loop ran on. Killing ngspice failed the run correctly. Killing gaiter left ngspice at full load with parent 1.
     - minor
     - Fixed later. Every run carries a limit of accepted points in its deck, and a stopped command ends its runs and removes its lock, as the review of the reader, the limit and the signals below describes.
     - tests/ngspice.test 3.x, tests/bench.test 4.x and 5.x.
   * - A condition in words stopped the whole command
     - A parameter with ``mode: enumerate [fast, slow]`` stopped every parameter, with no results.json.
     - minor
     - Fixed. That parameter fails as one run with the reason.
     - tests/bench.test 1.16.
   * - A figure named in another case was lost
     - A spec figure Out_V with a bench printing out_v passed the pool and failed in the report with no cause.
     - minor
     - Fixed. The figure is kept under the spec's spelling, and the report matches names without case.
     - tests/bench.test 1.15, tests/report.test.
   * - The progress line and the verdict disagreed
     - The detector's datasheet ended with "47 done, 0 failed" while eight parameters failed. The count of failed runs read a limit written 010 as 8.
     - minor
     - Fixed. A parameter that cannot run counts as a failed run, and limits are read as decimal.
     - tests/bench.test 1.5.
   * - Conditions that the bench never reads were passed and reported
     - lpf_fast_cutoff carried iu = 6e-12 A, which the lpf bench does not use, and the report listed it.
     - minor
     - Fixed. Only the conditions that the bench names are run, as in CACE, and each one left out is named.
     - tests/bench.test 1.17.
   * - A corner's params never took effect over the default conditions
     - A corner whose params set amp = 3000 gave ``.param amp=1000`` from the datasheet.
     - minor
     - Fixed. A corner's params win over the default conditions, and a parameter's own conditions win over the corner.
     - tests/bench.test 1.10.1 and 1.18.
   * - A parameter's own condition lost the default's unit
     - clock_edges_wide_temp had no unit for its temperature.
     - minor
     - Fixed. The default's unit and description stand when the parameter's entry gives none.
     - tests/datasheet.test 3.9, 3.10 and 3.12.
   * - The Pelgrom test was weaker than its comment said
     - A lone device takes the first draw of each seed, and the draws of seeds 1 to 30 have a standard deviation of 1.196, so every 30-sample run of a one-device figure reads 1.196 times its sigma. 400 devices in one run gave 4.264 mV for the nfet (0.943 of the hand calculation) and 6.081 mV for a pfet_01v8 of W = 2 um and L = 0.5 um (1.038).
     - minor
     - Fixed. bench-3.2 holds 400 devices in one run within 10 %, and the comment of bench-3.1 says what 30 samples read.
     - tests/bench.test 3.1 and 3.2.
   * - The tests and the pool used every core
     - bench-1.2, 1.5 and 3.1 ran without ``-j``, and the cores were counted from /proc/cpuinfo.
     - minor
     - Fixed. The tests pass ``-j 2``, and the cores are those that nproc gives.
     - tests/bench.test.
   * - The report did not follow corners, and a parameter that made no run read as run once
     - A six-corner run listed vdd and temperature as sweeps and plotted six lone points. clock_edges read as run once on a bench that does not exist.
     - minor
     - Fixed in the report. See tests/report.test.
     - tests/report.test.
   * - The run record did not pin what was simulated
     - Untracked files were not counted as changes, and the netlists under build/ were not recorded.
     - minor
     - Fixed. results.json holds the md5 digest of each bench and netlist, and any untracked file marks the tree as changed.
     - None.
   * - The report of signoff's report.json has other columns
     - Its table has the columns worst, at, values, least and greatest, where the datasheet table has the limits, least, typical and greatest.
     - minor
     - Kept, since signoff gives no run at the typical point. The gaiter manual says so.
     - tests/report.test.
   * - The cace back end makes no samples
     - By reading. The samples condition is gaiter's own.
     - minor
     - The gaiter manual says so.
     - None.

Review of the comparator and the Schmitt trigger
------------------------------------------------

The change under review was flicker_comparator and flicker_schmitt as first sized: a tail of five reference units, an input pair of W = 2 um and L = 20 um, a load of 12 diode fingers against 13 cross-coupled ones at L = 6 um, and a pfet_01v8 output mirror. One fresh reviewer saw only the requirements (the issue that asked for the two cells, the plan's section on the comparator, Schmitt trigger and divider, its budgets and the specification's limits) and the schematic netlists of the two cells, of flicker_bias and of flicker_lpf. It ran its own decks at the six corners, with the real filter outputs on the comparator's inputs, the gear method and a maximum step of 10 us in the chain. Those decks are not in the repository. It ran mismatch samples of the chain at tt, ss_cold and sf_cold and of the comparator and the filters at tt. It did not run the extracted cells, the project's benches or rules, the divider or transient noise. The layouts were started while the review ran, before it reported, from the netlists as then sized.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Finding
     - Case and run
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The window collapses when the pair has little voltage across it
     - With the inputs at a common mode of 0.15 V the window was 0.03 mV at fs_cold and nil at fs_hot, where the pair kept 0.04 V to 0.08 V. At the chain's own inputs at fs_cold (0.24 V) it was 5.00 mV on a ramp of 0.01 mV/ms. Over 30 mismatch samples at tt the window had a sigma of 1.08 mV and a least value of 4.19 mV.
     - serious
     - Not fixed. The filters hold the inputs at 0.22 V (fs_cold) to 0.43 V (fs_hot) at the fast-pfet corners, where the pair keeps its voltage, and at 0.10 V to 0.15 V only at sf_cold and ss_cold, where the pfet is slow and the window holds. A cascode on the pair's drains, which the review proposed, needs headroom that the tail does not have at sf_cold. The comparator's description gives the window only at the filters' levels.
     - The row comparator_hysteresis, on the filters' levels at every corner.
   * - The delay doubles the window in the chain
     - The static trip points were 2.5 mV to 3.9 mV from the centre, but in the chain the comparator switched at +7.7 mV to +8.9 mV and -6.6 mV to -8.4 mV, since 153 us to 268 us passed at 5 mV of overdrive. The upward peak of the filters' difference was only +15.6 mV at ss_cold and +16.1 mV at sf_cold. Over 30 mismatch samples the upward margin was 7.05 mV with a sigma of 3.60 mV at ss_cold, about 2.5 % of samples failing.
     - serious
     - Fixed as proposed. The tail has ten reference units, the pair W = 4 um at L = 20 um, and the load 1 um fingers at L = 3 um. The comparator bench on the schematic netlists then gave a delay of 42 us to 64 us at 5 mV of overdrive, for 36 nA to 61 nA of current.
     - The rows chain_edges and chain_edges_mismatch, and delay_us of the comparator bench, which is printed and not judged.
   * - The bias's mismatch breaks the chain at ss_cold
     - Sample 8 at ss_cold gave 13 edge errors. The bias drew 3.27 nA against a mean of 14.56 nA, and the fast filter's swing, which follows it, fell to 13.1 mV peak to peak.
     - serious
     - Not fixed in this step. It comes from the mismatch of the reference, which no row holds over samples. The chain's mismatch row runs at tt, as the specification's clock_edges_mismatch does.
     - None. The comparator's description, section "Mismatch", gives the score of 60 samples at ss_cold and sf_cold on each netlist.
   * - The output mirror's threshold is above the rail at sf_cold
     - The pfet_01v8 mirror of L = 8 um had a threshold of 1.06 V at sf_cold and carried 0.65 nA, and the output took 57 us to 71 us from 10 % to 90 %.
     - minor
     - Fixed. The mirror is a pfet_01v8_lvt.
     - The row chain_edges at sf_cold.
   * - The tail's headroom rests on the filters' level
     - The tail kept 118.8 mV at sf_cold in the chain, about 106 mV with the comparator alone at a common mode of 0.15 V, and 96.7 mV in one of 30 mismatch samples at sf_cold.
     - minor
     - Not fixed. The row holds the chain's nominal run at every corner, not its mismatch samples.
     - The row comparator_headroom.
   * - The trapezoidal method rings at the Schmitt trigger's edges
     - With a 20 us step the output undershot by 124 mV at tt and crossed 10 % of vdd 18 times in 8 periods at sf_cold.
     - minor
     - Fixed. The benches use the gear method, and the edge counter's dead band runs from 0.35 to 0.65 of vdd.
     - tests/edges.test and the row chain_edges.
   * - The first edges after power-up are irregular
     - Edges came 0.82 ms and 2.19 ms after the ramp at fs_hot, and stayed regular only from 16.7 ms (ff_hot) to 37.5 ms (ss_cold).
     - minor
     - Left to the clock bench, whose first edge is the first after which every flicker period gives one edge (second review of the plan, case 1). The chain's count starts at 50 ms.
     - spec:clock_start, pending.
   * - The stretch row at 0.55 V cannot work with a pfet input pair
     - At tt and 0.55 V the tail kept 0.8 mV and the chain gave no edges.
     - minor
     - Recorded in the pending row of the clock rows.
     - signoff/pending.

The review also ran cases that held. At sf_cold the chain gave 8 rising and 8 falling edges with the tail at 118.8 mV or more and the pair at 363 mV or more. At ff_hot the comparator drew 26.15 nA on average and the Schmitt trigger 0.12 nA, and the window was 7.23 mV to 7.42 mV at the chain's common mode of about 0.41 V. At fs_hot the inputs sat at 0.396 V to 0.471 V and both the tail and the pair kept at least 293 mV. With estimated junction areas, which the schematic netlists lack, the ff_hot trip moved by 0.02 mV. Over 30 samples at tt the offset sigma was 2.32 mV for the comparator, 2.36 mV for the filters and 3.44 mV for both. Kickback moved the slow node by at most 0.15 mV and the trip points by 0.1 mV. The Schmitt trigger switched at 56 % to 63 % of vdd rising and 15 % to 28 % falling, and crossed 10 % and 90 % of vdd exactly 16 times in 8 periods at tt and sf_cold. A trial of the faster comparator gave no edge errors over 30 samples at ss_cold and at sf_cold, with an upward margin of 9.87 mV (sigma 4.77 mV) and 10.66 mV (sigma 3.55 mV).

Review of the divider and the clock bench
------------------------------------------

The change under review was flicker_divider at L = 0.5 um, the detector's schematic, the divider and clock benches with the options of reltol=1e-4, vntol=1e-7, abstol=1e-16 and chgtol=1e-17 and no step limit, the length rule, and the clock counter under its first rules, whose window started at the first edge. One fresh reviewer saw only the requirements (the specification's clock rows, the divider's part of the issue and the counting rule) and the change. It ran the clock and divider benches through signoff on the schematic at ss_cold, ff_hot and fs_hot with the stretch conditions, its own decks of the divider and of the clock bench, and bin/clock on waveforms it wrote. Those decks and waveforms are not in the repository. It did not run the mismatch rows, the layout or the project's tests. The divider's layout was started while the review ran, after its runs of the divider had reported and before its report.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Finding
     - Case and run
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A false edge at power-up passes as the start
     - bin/clock on waveforms made for the review, and on copies of the clock bench's own runs with only the rows of the ramp changed. clk held at 0 V while vdd was under 0.1 V, then following it, gave a start at 0.891 ms in place of 16.455 ms at ff_hot. A divider waking with an edge at 0.5 ms gave 0.515 ms in place of 16 ms. In the unchanged runs the first period was refused only because it held two to four edges of the ramp.
     - serious
     - Fixed. clk is judged only once vdd has reached 0.95 of its greatest value, and the start edge must be followed by the next edge one period later within a quarter period. Both waveforms now give the real start. A stray edge at the clock's own phase is still taken, since it cannot be told from a clock edge.
     - tests/clock.test.
   * - edge_errors cannot see an error after the start
     - bin/clock on waveforms made for the review. An extra toggle at 62 ms or a missed edge at 66 ms moved the start to 76.015 ms and gave 0 edge errors, so clock_edges_mismatch would pass a sample with a late start or a glitch, since clock_start has no samples.
     - serious
     - Fixed. The window is now the 16 periods from the first period at or after 45 ms whatever the start, as in the chain bench, and a run that does not hold it fails. The two waveforms now give 1 and 2 edge errors. The design row clock_start_mismatch holds the start over the 30 samples. This departs from the issue's window from the first edge, under which the count could only see a window past the run's end.
     - tests/clock.test, spec:clock_start_mismatch.
   * - The bench's tolerances still let false toggles through
     - The divider alone on ideal clock ramps with the bench's options and steps of up to 10 us gave double toggles at fs_hot on a 1 us ramp and false toggles at five other corners and ramps, all clean with a maximum step of 1 us or tighter tolerances and in runs with 20 ns steps. The divider bench with its input ramp cut to 1 us counted 7 errors at tt and 4 at ff_hot, on the input's breakpoints. A reltol of 1e-5 stopped the clock bench at its first step at ff_hot and fs_hot.
     - serious
     - Fixed. The divider bench limits the step to 1 us and the clock bench to 2 us. With 2 us the review's clock runs gave the same first edges within 1 us, in 248 s at ss_cold and 45 s at ff_hot.
     - The benches' steps, spec:divider_toggle and the clock rows.
   * - The flip-flop races on a slow clock
     - The divider alone with 20 ns steps double toggled on clock ramps of 1 ms at ff_hot and 9 ms at tt, and held at 400 us (ff_hot) and 100 us (tt), since qb, master and slave make a loop with an odd number of inversions while both latches are open. The Schmitt trigger's real rises in the chain took 1.4 us at ff_hot to 37.2 us at sf_cold, and its falls 0.24 us to 0.5 us.
     - minor
     - None. The margin is about 285 times at ff_hot. No test holds it.
     - Not covered.
   * - A run with no start reports its last sample's time
     - A 40 ms run with clk stuck low printed first_edge_ms = 40.0000 under the 50 ms of clock_start.
     - minor
     - Fixed with the fixed window. A run that does not hold the 16 periods from 45 ms fails.
     - tests/clock.test.
   * - A clock whose edges sit on a period's start reads as broken
     - Edges jittered by 0.1 ms across a period's start gave no start and 16 errors. In the review's runs the edges sat 5.8 ms to 8.3 ms into their periods.
     - minor
     - None. The edge's place in its period is not reported as a figure.
     - Not covered.
   * - The start at other flicker phases
     - The review's copy of the clock bench at phases of 90, 180 and 270 degrees gave first edges of 23.36, 31.25 and 29.75 ms at ss_cold (28.27 ms at phase 0), 25.13 to 41.00 ms at ss_cold with 15 mV, 13.52 to 20.40 ms at ff_hot and 13.81 to 20.54 ms at fs_hot.
     - minor
     - None. The clock bench runs at phase 0 only, and the start sequence's own rows hold eight phases.
     - spec:start_ready and spec:start_release at eight phases.
   * - Files
     - A comment on the chain's count from 45 ms stood above the divider bench, the divider line of make corners had no layout to run on, and q and qb are the latches' own nodes, which a later load such as the level shifter sits on.
     - minor
     - The comment is moved, and the divider now has its layout. The load on q is left to the level shifter's step.
     - Not covered.

The review also ran cases that held. The divider toggled once on each rising edge of the Schmitt trigger at all six corners, its storage nodes stayed within 24 nV of a rail between edges at ff_hot, and it woke cleanly in both states on vdd ramps of 10 us, 1 ms and 10 ms at ss_cold, ff_hot, fs_hot and sf_cold. Its mean current from 50 ms to 210 ms was 0.002 nA at ss_cold, 0.011 nA at ff_hot and 0.004 nA at fs_hot, and each real edge drew a charge of 8 fC to 15 fC. Junction areas, which the schematic netlist lacks, raised the current on an ideal clock at ff_hot from 11.0 pA to 12.3 pA.

The tests of the counter written after the review found four more faults in it, none of which the review had reached. A start in the last full period was refused because its next edge lay in the partial period after it, a window from a period start as bin/clock prints it began one period late, the counter looped without end on a run whose vdd never rose above 0 V, and the procedure took NaN and hexadecimal numbers as the window's start. All four are fixed and held by tests/clock.test.

Review of the datasheet reader, the run limit and the signals
--------------------------------------------------------------

The change under review read the datasheet with PyYAML's safe_load into CACE 2.13's tree and checked the keys at each level against those that CACE 2.13 reads or writes, opened every file as UTF-8 through one module of file and number helpers, put a limit of accepted points into every deck that gaiter runs, and let ``gaiter run`` end its runs and remove its lock on SIGINT and SIGTERM through a TclX trap. One fresh reviewer saw only the requirements (the issue that asked for the repair) and the change, and ran its own YAML files, decks and signals against the working tree and CACE's own loader. Those files are not in the repository. It did not run the full build, ``signoff run``, ``make check-cace``, the cace back end with CACE itself, the benchmark, or signals to ``gaiter size``.

For this change a serious finding is one where gaiter gives a wrong tree, verdict or figure that a designer would trust, leaves a process or lock behind, or hangs, and a minor one a gap, a message or a margin.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 22 18

   * - Finding
     - Case and run
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Two signals close together hung the command
     - Two SIGTERM sent with no gap to ``gaiter run`` on two slow runs hung it in 6 of 10 tries, and SIGINT pairs in 2 of 8, with its lock held and its ngspice running. A debugger showed TclX's handler waiting for the lock of the interpreter's notifier, which the interrupted thread already held inside its wait for events.
     - serious
     - Fixed. The signals stay blocked in every thread from the command's start, since the notifier's thread takes the block from the thread that starts it, and are let in only at points of the command's own, every 50 ms while the pool waits. The runs, which inherit the block, are ended with SIGKILL. Forty pairs sent the same way afterwards all ended with exit 130 or 143 and no lock.
     - tests/bench.test 5.1, 5.2 and 5.5, which also reads the blocked signals of every thread.
   * - The limit was lost after reset, delete, source and setcirc
     - A transient of 5,000,008 points after ``reset``, ``delete all`` or ``source`` passed under a limit of 1000, and benches/comparator.sp runs ``reset`` before its delay transient. ``resume`` ran on past the limit.
     - serious
     - Fixed. The line follows each of reset, delete, source, setcirc and remcirc, and resume is refused.
     - tests/ngspice.test 3.12 to 3.14.
   * - A control section in an included file had no limit
     - A ``.control`` section brought in with ``.include`` ran 5,000,008 points under a limit of 1000.
     - serious
     - None. The limit goes into the deck's own text, and holding an included section would mean reading the included files, which for gaiter run are the netlists and the kit's models.
     - tests/ngspice.test 3.15, a listed miss.
   * - A loop of the control language had no limit
     - A ``while`` loop around ``op`` ran until it was killed, with a log of 39,299 lines.
     - serious
     - Fixed. while, dowhile, goto, label and repeat without a count are refused, since no count of points holds them. repeat N and foreach stay, each of their analyses held.
     - tests/ngspice.test 3.14.
   * - A module's own degree sign read wrongly with no locale
     - With no locale the modules were sourced as iso8859-1, so the °C written in the bench runner came out as two characters in results.json and the report.
     - minor
     - Fixed. Every module, rule and test is sourced as UTF-8.
     - The second run of the unit tests with no locale in .ci/run.
   * - A signal during a CACE run was lost when CACE failed
     - With a stand-in for CACE, a SIGTERM during its run gave exit 1 after it returned.
     - minor
     - Fixed. The command asks for a waiting signal before it passes on any failure, and exits 143.
     - tests/bench.test 5.6.
   * - SIGHUP and SIGQUIT left the lock
     - Exit 129 and 131 left run.lock behind.
     - minor
     - Fixed. Both are handled as SIGINT and SIGTERM are.
     - tests/bench.test 5.4.
   * - A signal between the lock and the trap would leave the lock
     - Found by reading the code only.
     - minor
     - Fixed. The signals are blocked and trapped before the lock is taken.
     - tests/bench.test 5.3.
   * - The signal tests needed two cores
     - On one core only one ngspice started and bench-5.1 and 5.2 failed.
     - minor
     - Fixed. The tests wait for as many runs as the pool may start.
     - tests/bench.test 5.x.
   * - Datasheets that CACE and gaiter judged differently
     - A datasheet without cace_format, which CACE reads as 5.2, was refused, and one without description or paths, which CACE refuses, loaded. A parameter named on became true. A condition b[7:0], which CACE names b, never reached a bench that used {b}. An alias that refers to its own node failed with a Python traceback of 3,002 lines.
     - minor
     - Fixed. A missing cace_format reads as 5.2, name, description, PDK and paths are required as CACE requires them, a parameter or condition name that YAML does not read as text is refused with the hint to quote it, a bit slice is taken off a condition's name as CACE does, and the alias fails with one line.
     - tests/datasheet.test 2.6, 2.15.x, 3.20, 4.50 to 4.55, 6.20.x and 6.27 to 6.30, tests/bench.test 1.19 and 1.20.
   * - Standard output was not UTF-8 with no locale
     - In the diff under review, ``gaiter read`` with no locale printed µ as one byte and Ω as a question mark.
     - minor
     - Fixed before the review ended. The commands print UTF-8 whatever the locale.
     - tests/gaiter.test 2.5.

The review also ran cases that held. The tree matched PyYAML's safe_load for anchors, aliases and merge keys, a byte order mark, CRLF line ends, a string of 2 MB, duplicate keys, an empty file, a top-level list, dates, 1.0e+400, .inf and .NaN, sexagesimal, octal, hexadecimal and binary numbers, keys that are numbers or booleans, characters beyond U+FFFF, and both public SKY130 datasheets. A status at any level but a parameter's was refused with its level and key. Files that are not UTF-8 failed with their names. The limit stopped a large .ac, nested dc sweeps, a noise analysis, a foreach of transients, a transient started by run, and a transient after ``destroy all``. A single signal at every moment tried, from before the lock to the writing of results.json, gave exit 130 or 143 and left no process or lock.
