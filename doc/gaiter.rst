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
     - runs N ngspice processes at once. The default is the count of cores, and a larger N is cut to it.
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

Runs
----

Each parameter whose tool is ngspice names a bench, its template, which gaiter takes from the datasheet's testbench path (benches/ for the detector). The bench is the same plain ngspice deck that signoff runs. gaiter makes one deck a run from it by adding, after the title line, the kit's model section for the run's process, a ``.temp`` line, a ``.param`` line for every other condition, and an ``.include`` of the netlist of each cell that the bench instantiates. The netlists are taken from the datasheet's netlist path, build/netlist/ for the detector, and a cell without a netlist fails the parameter with the reason.

A parameter's own conditions replace the default conditions of the same name whole. The runs of a parameter take every combination of the values of its conditions, the first condition varying slowest. A condition's values are its enumerate list, its stepped range, or else the distinct values among its minimum, typical and maximum. The datasheet cases in tests/cases/datasheet give each shape. The filter parameters of the detector set vdd and temperature to their typical values only, since their limits hold at the typical corner, so ``gaiter run cace/flicker_detector.yaml lpf_fast_cutoff`` is one run.

Every run has its own folder under runs/ with its deck, its .spiceinit and its log. ngspice runs with one thread, and each run keeps a fixed seed, which is the sample number under mismatch and 12 otherwise. A progress line on standard error counts the runs done, failed and left after each run.

A run fails when ngspice exits with an error, when its log holds an error or a failed measure, or when it does not print a figure of the parameter's spec. A parameter whose bench does not exist fails as one run with that reason, and the other parameters still run. A parameter whose tool is not ngspice, such as the magic_area of detector_area, is listed and skipped with the reason, and does not fail the command.

Each figure is held to its minimum and maximum, and a value equal to a limit passes. A typical value is a target and is never judged, so a figure with only a typical, such as iu_pa of bias_sink_current, is measured and printed. The exit status is 0 when every figure of every run meets its limits, and 1 on any miss, failed run or missing figure. The terminal table gives, for each figure, its limits, the count of runs, the least, typical and greatest values and the verdict, and under it every failed run with its causes.

Corners
-------

``--corner`` takes a comma-separated list. A name of a corner in the limits file, such as ss_cold, sets the process, the temperature, vdd, and the resistor and capacitor models of that corner, and the corner's params fill the conditions that the parameter does not give. A bare process name, such as ff, sets only the process, with vdd and temperature at their typical values. The runs then take every combination of the corners and the other conditions.

Mismatch
--------

A parameter runs mismatch samples when ``--samples N`` is given or when it has a samples condition, as clock_edges_mismatch has. Each point is then run N times with the kit's mismatch switch on, sample n with seed n. The terminal table and the report add the mean, the sample sigma and the run of the worst sample, which is the one with the least margin to the limits.

The threshold of a 1 um by 1 um nfet_01v8, run by ``bin/gaiter run tests/cases/run/threshold.yaml --samples 300``, had a sigma of 4.68 mV against 4.52 mV by the Pelgrom hand calculation of lib/gaiter/pelgrom.tcl, from the kit's mismatch expressions. The unit test bench-3.1 holds the 30 samples of the same case within 1.3 times of the hand calculation.

Results
-------

``gaiter run`` writes FOLDER/results.json. It names the datasheet, the command, the date and the commit, and holds for each parameter its conditions as run, its limits and every run with its conditions, sample, seed, status, causes and figures. ``gaiter report`` reads it.

Speed
-----

The filter parameters at the six corners of the specification make 12 runs of the lpf bench, each an operating point and an .ac sweep of about 0.4 s. They were timed three times with each worker count on this machine's 8 cores, with little else running (load average under 1.3), by these commands.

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
     - 4.35, 4.56, 4.31
     - 4.35
   * - 8
     - 0.92, 0.86, 0.96
     - 0.92

Eight workers ran the 12 runs 4.7 times faster than one. The runs come in two rounds of at most eight, and the command's own start, 0.12 s to 0.15 s in three runs of ``bin/gaiter run cace/flicker_detector.yaml detector_area``, which runs nothing, is not shared out, so the ratio stays under 8. This is a measurement of the machine at one time and gates nothing.
