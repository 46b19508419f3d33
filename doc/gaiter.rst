gaiter
======

gaiter reads a block's datasheet in the CACE format, sizes the block by its sizing rules, and runs the datasheet's benches over their conditions. This manual covers the commands that read and run a datasheet. The sizing rules are described with each cell, in the flicker_lpf and flicker_bias descriptions.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Does
   * - ``bin/gaiter read DATASHEET``
     - prints each parameter's figures, limits, units and conditions as a table, and lists the parameters it would skip with the reason, writing nothing
   * - ``bin/gaiter run DATASHEET [PARAMETER ...]``
     - runs the benches of the named parameters, or of all, over their conditions, holds each figure to its limits and writes results.json
   * - ``bin/gaiter report [RESULTS]``
     - writes the datasheet in Markdown with its plots from a results.json, or prints the table of a signoff report.json
   * - ``bin/gaiter size DATASHEET RULE``
     - sizes a block and writes the sizes into its schematics

The options of ``gaiter run`` are these.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Effect
   * - ``-j N``
     - runs N ngspice processes at once. The default is the count of cores that the process may use, as nproc gives it, and a larger N is cut to it.
   * - ``--corner LIST``
     - runs the named corners in place of the datasheet's corner, temperature and vdd, as described below
   * - ``--samples N``
     - runs N mismatch samples at each point in place of the parameter's samples condition
   * - ``--out FOLDER``
     - writes the runs and results.json into FOLDER, by default build/gaiter/run/NAME, where NAME is the datasheet's name
   * - ``--limits FILE``
     - takes the corners from FILE, by default the one signoff/\*.limits.toml of the project
   * - ``--backend cace``
     - runs the parameters through CACE in place of gaiter's own ngspice runs, as described in the CACE trial note

Datasheets
----------

gaiter reads a datasheet into the same tree as CACE 2.13.0. The file is parsed by PyYAML's safe_load (Debian's python3-yaml), which is CACE's loader, and PyYAML hands the tree to gaiter as JSON. The tree therefore follows YAML 1.1 as PyYAML reads it, in which 0b00000000 is 0, 017 is 15 and 0x1F is 31, an unquoted 0.90 is 0.9, and 1e-3 without a decimal point stays text, which gaiter still takes as a number. A value that PyYAML refuses, such as a bare ``=``, fails the datasheet as it fails CACE. An alias that refers to its own node, as in ``a: &a [*a]``, fails with a message that says so.

A datasheet must give name, description, PDK and paths, the keys that CACE 2.13 requires, and parameters, without which gaiter has nothing to run. CACE checks only that these keys are there, so an empty description is accepted, but it looks up its root in paths, which must therefore be a mapping. A datasheet without cace_format is read as format 5.2, as CACE 2.13 reads it after a warning. A cace_format that is given must be a number of the form 5.x, since CACE compares it as a number and stops on text or on no value.

At each level gaiter accepts the keys that CACE 2.13.0 reads or writes there in a datasheet of format 5.x, in its reader, parameter manager, tools, documentation writer and editor. A key of the older text format, which CACE reads only to convert such a file, or one that only unreachable code touches, is not among them.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Level
     - Keys
   * - datasheet
     - name, description, commit, PDK, PDK_ROOT, cace_format, foundry, authorship, paths, dependencies, pins, default_conditions, parameters
   * - authorship
     - designer, company, institution, email, creation_date, modification_date, license
   * - paths
     - root, templates, scripts, runs, netlist, schematic, layout, magic, verilog, documentation, testbench, simulation
   * - dependency
     - name, path, repository
   * - pin
     - display, description, type, direction, Vmin, Vmax, imin, imax, note
   * - parameter
     - name, description, display, unit, spec, tool, conditions, variables, plot, status
   * - figure under spec
     - display, description, unit, minimum, typical, maximum
   * - limit
     - value, fail, calculation, limit
   * - condition
     - description, display, unit, minimum, typical, maximum, enumerate, step, stepsize, direction, note
   * - tool
     - ngspice, magic_area, magic_drc, magic_antenna_check, netgen_lvs, klayout_drc, klayout_lvs, klayout_antenna_check
   * - ngspice settings
     - template, variables, format, suffix, jobs, collate, script, script_variables, spiceinit_path
   * - other tools' settings
     - args for each, gds_flatten for the two Magic checks, script for netgen_lvs and klayout_lvs, jobs and drc_script_path for the two KLayout checks
   * - plot
     - type, xaxis, yaxis, limits, title, suffix, grid, legend
   * - variable under a parameter's variables
     - display, unit

Any other key fails with its level and name, so that a misspelt key cannot pass unnoticed. CACE 2.13 itself warns about no key and ignores those it does not read.

The name of every parameter and condition must be text as PyYAML reads it. YAML 1.1 reads the unquoted keys on, off, yes and no as booleans and a key such as 1 as a number, so a parameter named on would be True to CACE and true to gaiter. gaiter refuses such a name, giving it as it reads it and asking for quotes, as in ``"on":``.

A condition is named as CACE names it. CACE matches ``([^\[]+)\[([0-9:]+)\]`` at the start of a condition's key and, where it matches, keeps only the text before the bracket, which strips a bit slice. The entry ``b[7:0]`` of default_conditions or of a parameter's conditions is therefore the condition b, which a bench names as ``{b}`` and ``gaiter read`` shows as b. A key whose brackets hold anything but digits and colons, such as ``b[x]``, keeps its whole text. When two entries of one mapping give one name, the later replaces the earlier whole, as in CACE.

Two keys depart from CACE on purpose. A figure's description is accepted, although CACE 2.13 reads none, because both public SKY130 datasheets in tests/fixtures/cace give one. CACE 2.13 writes a parameter's status (as active, before a run in its editor) and reads it nowhere, so it runs a parameter whose status is skip. gaiter lists such a parameter with the reason "its status is skip" and does not run it. A parameter with any other status runs.

Every file that gaiter reads or writes, from the datasheet, the TOML limits and the netlists to results.json, the Markdown report and gnuplot's data, is UTF-8 whatever the locale, and so is what the commands print. A file that holds bytes that are not UTF-8 fails with its name. Without a locale Tcl takes its system encoding to be iso8859-1, so .ci/run runs the unit tests a second time with LANG, LC_ALL and LC_CTYPE unset.

Runs
----

Each parameter whose tool is ngspice names a bench, its template, which gaiter takes from the datasheet's testbench path (benches/ for the detector). The bench is the same plain ngspice deck that signoff runs. gaiter makes one deck a run from it. After the title line it adds the kit's model section for the run's process, a ``.temp`` line and an ``.include`` of the netlist of each cell that the bench instantiates. Before the bench's ``.end`` it adds a ``.param`` line for every other condition, so that a condition overrides a default that the bench gives itself, as it does under signoff. The netlists are taken from the datasheet's netlist path, build/netlist/ for the detector, and a cell without a netlist fails the parameter with the reason.

A parameter's own conditions replace the values of the default conditions of the same name, and keep the default's unit and description when they give none. Only the conditions that the bench names in a brace expression, such as ``{vdd}``, are run, as in CACE, and each one left out is named on standard error. The corner and the temperature are always run. The runs of a parameter take every combination of the values of its conditions, the first condition varying slowest. A condition's values are its enumerate list, its stepped range, or else the distinct values among its minimum, typical and maximum. The datasheet cases in tests/cases/datasheet give each shape. The filter parameters of the detector set vdd and temperature to their typical values only, since their limits hold at the typical corner, so ``gaiter run cace/flicker_detector.yaml lpf_fast_cutoff`` is one run.

Every run has its own folder under runs/ with its deck, its .spiceinit and its log. ngspice runs with one thread, and each run keeps a fixed seed, which is the sample number under mismatch and 12 otherwise. A progress line on standard error counts the runs done, failed and left after each run. The folder is locked while a command writes it, and a second command on the same folder fails.

A run fails when ngspice exits with an error, when its log holds an error or a failed measure, when it does not print a figure of the parameter's spec, or when it prints one more than once, as a measure in a loop would. A parameter whose bench does not exist, or whose deck cannot be written, fails as one run with that reason, and the other parameters still run. A condition in words, other than the corner, cannot be a ``.param`` and fails its parameter in this way. A parameter whose tool is not ngspice, such as the magic_area of detector_area, is listed and skipped with the reason, and does not fail the command.

Each figure is held to its minimum and maximum, and a value equal to a limit passes. A typical value is a target and is never judged, so a figure with only a typical, such as iu_pa of bias_sink_current, is measured and printed. The exit status is 0 when every figure of every run meets its limits, and 1 on any miss, failed run or missing figure. The terminal table gives, for each figure, its limits, the count of runs, the least, typical and greatest values and the verdict, and under it every failed run with its causes.

Every ngspice run that gaiter starts is held to a count of points, never to a time. gaiter puts the line ``stop after 1000000`` after each ``.control`` line of the deck, so that each analysis stops after one million accepted points, time points of a transient or sweep points of a dc or ac analysis. ngspice then prints ``condition met: stop after 1000000``, and the run fails with the cause "ngspice stopped an analysis at the limit of 1000000 accepted points (stop after 1000000); a bench raises it with its own stop after line". The clock bench, the project's longest run, accepts about a seventh of that, as Speed gives. A bench raises or lowers the limit with its own ``stop after N`` line in a control section, and that count then takes the place of the default. ``reset``, ``delete``, ``source``, ``setcirc`` and ``remcirc`` drop the breakpoint that the line sets, so the line follows each of them too. The same holds for the decks of the sizing rules, whose runs take ``-points N``, and for the templates that the cace back end writes.

Some decks are refused before ngspice starts, since the limit cannot hold them. These are a deck without a control section, a ``stop after`` line without a plain count from 1 to 2147483647, which ngspice would take as no limit at all, two different counts in one deck, ``resume``, which runs an analysis on past its limit, and a loop without a count (``while``, ``dowhile``, ``goto`` and ``label``, or ``repeat`` with no count). ``repeat N`` and ``foreach`` are held, each analysis in them by the limit. A control section in a file that the deck includes with ``.include`` gets no line and runs without a limit, which the test ngspice-3.15 shows as a listed miss.

``gaiter run`` stops on SIGINT, SIGTERM, SIGHUP and SIGQUIT. It ends its own ngspice processes with SIGKILL, found by the process ids of their pipes, waits for each, removes its lock and exits with 128 and the signal's number (130 for SIGINT, 143 for SIGTERM), naming the signal and the count of runs it ended. TclX's handler of a signal can deadlock the threaded Tcl interpreter when the signal lands inside its wait for events, so the command keeps these signals blocked in all its threads from its start and lets them in every 50 ms while the pool waits, and at fixed points before and after it. The ngspice processes inherit the block, which is why they are ended with SIGKILL. CACE inherits it too, so under the cace back end a signal takes effect when CACE returns, and the command then exits as the signal asks, whether CACE passed or failed. The trap needs TclX.

Corners
-------

``--corner`` takes a comma-separated list, and each corner takes the place of the process of the datasheet. A name of a corner in the limits file, such as ss_cold, also sets the resistor and capacitor models of that corner, and its temperature, vdd and params wherever the parameter does not give its own. A parameter that sets its own supply or temperature, such as clock_edges_055 at 0.55 V or the filter parameters at 1.0 V and 27 °C, is therefore run at the corner's process and models but at its own conditions. A bare process name, such as ff, sets only the process, and the other conditions take all their values. The runs then take every combination of the corners and the other conditions.

Mismatch
--------

A parameter runs mismatch samples when ``--samples N`` is given or when it has a samples condition, as clock_edges_mismatch has. Each point is then run once with the kit's mismatch switch off, sample 0, and N times with it on, sample n with seed n. Every sample and every nominal run is held to the limits. The typical value is that of the nominal run at the typical point. The mean and the sample sigma are taken over the samples of each point, and the terminal table and the report give those of the point with the largest sigma and name that point. The report also gives the worst run, nominal or sample, which is the one with the least margin to the limits, with its point. The samples condition is gaiter's own, and the cace back end drops it, so a parameter with samples runs once there.

A lone device takes the first normal draw of each seed, and those of seeds 1 to 30 have a standard deviation of 1.196 rather than 1. Thirty samples of a one-device figure therefore read 1.196 times its sigma, and a small count of samples is a coarse estimate in general. The threshold of a 1 um by 1 um nfet_01v8 had a sigma of 5.41 mV in the 30 samples of tests/cases/run/threshold.yaml, 4.68 mV in 300 samples (``bin/gaiter run tests/cases/run/threshold.yaml --samples 300``), and 4.83 mV over 400 devices in one run (the deck of the unit test bench-3.2), against 4.52 mV by the Pelgrom hand calculation of lib/gaiter/pelgrom.tcl from the kit's mismatch expressions. bench-3.1 holds the 30 samples within 1.3 times of the hand calculation, and bench-3.2 holds the 400 devices within 10 %.

Results
-------

``gaiter run`` writes FOLDER/results.json. It names the datasheet, the command, the date and the commit, with a note when the tree differs from the commit, and the md5 digest of each bench and netlist that the runs read, since the netlists under build/ are in no commit. It holds for each parameter its conditions as run, its limits and every run with its conditions, sample, seed, status, causes and figures. ``gaiter report`` reads it.

``gaiter report RESULTS`` writes report.md beside the results.json, or the file that ``--out`` names, with its plots beside it. The report names the command, date and commit of the run. Each parameter has one table with a row a figure, giving the conditions that were swept, the limits, the least value, the value at the typical point, the greatest value and pass or fail, and under mismatch the mean, sigma, their point and the worst run. The conditions that took one value are listed under the table. Named corners are shown as one condition, each with the vdd and temperature it ran at. Each figure is plotted with gnuplot against every numeric condition that varies within a corner, one line for each combination of the others. A parameter that could not run says why, and a skipped one says which tool it names.

``gaiter report`` on signoff's report.json prints one table of the spec rows, with signoff's own columns (the worst value and where it fell, the count of values, the least and greatest, and the result), and not the columns of the datasheet table, since signoff gives no run at the typical point.

Speed
-----

The filter parameters at the six corners of the specification make 12 runs of the lpf bench, each an operating point and an .ac sweep of about 0.35 s. The filter parameters keep their own 1.0 V and 27 °C, so the corners set the process and models only. They were timed three times with each worker count on this machine's 8 cores, with little else running (load average under 0.8), by these commands.

.. code-block:: sh

   /usr/bin/time -f "%e s" bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff lpf_slow_cutoff \
       --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold -j 1 --out build/gaiter/run/benchmark-j1
   /usr/bin/time -f "%e s" bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff lpf_slow_cutoff \
       --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold -j 8 --out build/gaiter/run/benchmark-j8

.. list-table::
   :header-rows: 1

   * - Workers
     - Wall time of the three runs (s)
     - Median (s)
   * - 1
     - 4.15, 3.95, 4.00
     - 4.00
   * - 8
     - 0.90, 0.89, 0.87
     - 0.89

Eight workers ran the 12 runs 4.5 times faster than one. The runs come in two rounds of at most eight, and the command's own start, 0.16 s to 0.18 s in three runs of ``bin/gaiter run cace/flicker_detector.yaml detector_area``, which runs nothing, is not shared out, so the ratio stays under 8. This is a measurement of the machine at one time and gates nothing.

``gaiter run`` and its cace back end were timed on the two filter parameters at tt, one run each, both with the default worker count of all 8 cores, three times each in turn at commit 7e3a2db with little else running (load average under 0.7), by these commands.

.. code-block:: sh

   /usr/bin/time -f "%e s" bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff lpf_slow_cutoff \
       --out /tmp/bench15/plain-1
   /usr/bin/time -f "%e s" bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff lpf_slow_cutoff \
       --backend cace --out /tmp/bench15/cace-1

.. list-table::
   :header-rows: 1

   * - Back end
     - Wall time of the three runs (s)
     - Median (s)
   * - gaiter's own runs
     - 0.71, 0.75, 0.72
     - 0.72
   * - CACE 2.13.0
     - 6.00, 6.05, 5.26
     - 6.00

CACE took 8.3 times as long as gaiter's own runs. Both gave fc_fast_hz = 93.91 Hz and fc_slow_hz = 10.06 Hz. The time of the cace back end includes what gaiter writes for CACE, its templates, run folder and datasheet, before CACE starts. This is a measurement of the machine at one time and gates nothing.

The clock bench is the project's slowest run. The deck that signoff wrote for clock_edges at tt on the schematic netlists in the sign-off run of this release, with ``rusage all`` added, took 41.6 s, 44.6 s and 47.8 s of wall time in three runs of ``ngspice -b`` on one thread with that run's .spiceinit and little else running. Each run accepted 132,459 time points and rejected 6,093 over the 240 ms of the transient, whose step is limited to 2 us. The sign-off run itself, ``signoff run signoff/flicker_clock.toml`` on the 8 cores with the unit tests running beside it for part of the time, took 1490 s, of which 1070 s went to the spec check and 419 s to the faults. The spec check runs the clock bench 66 times (six corners, 30 samples and the 30 conditions of the stretch rows), and the fault no_keepers six times more. These are measurements of the machine at one time and gate nothing.
