CACE trial
==========

Purpose
-------

The gaiter architecture (section The tool) lets CACE become a second back end of ``gaiter run`` if it can run the filter datasheet. This note records what was run with CACE on the parameters lpf_fast_cutoff and lpf_slow_cutoff of the flicker_detector datasheet, what it gave, and what the datasheet and bench needed. All files named here as the copy are under /tmp/cace-trial/flicker_detector, which holds the scratch copy of the project's datasheet, schematics and bench. The copy was taken from the committed datasheet. Nothing in the repository was changed for the trial.

Set-up
------

CACE was installed from the Python package index into a virtual environment. The index gave cace 2.13.0 with its dependencies, among them ciel 3.2.0, numpy 2.4.6 and matplotlib 3.11.2. The install took 20 s of wall time.

.. code-block:: sh

   python3 -m venv /tmp/cace-venv
   /tmp/cace-venv/bin/pip install cace

The tools it drives were those of the machine, ngspice-45 and xschem 3.4.7, with the sky130A kit under /opt/pdk. The datasheet format and the behaviour described below were read from the CACE reference manual (Template Format) and from the source of the installed package. Where a statement rests on the source alone and no run below checked it, it says so.

CACE reads the datasheet as written, including cace_format 5.2, and warns only that it has no authorship entry. Its ngspice tool and its netlisting differ from the plain benches in several ways, however. The copy was adapted as follows.

.. list-table::
   :header-rows: 1

   * - File in the copy
     - Change
     - Reason
   * - cace/templates/lpf.sch
     - The text of benches/lpf.sp moved into a code block (devices/code_shown.sym) of an xschem schematic.
     - The ngspice tool of CACE 2.13.0 substitutes and netlists xschem testbenches only. By the source, a ``.spice`` template stops with the message ``TODO: Implement substitution for spice templates!``. No run tried one.
   * - cace/templates/lpf.sch
     - ``{vdd}`` is written ``CACE\{vdd\}``. Lines for the model library at ``CACE\{corner\}``, the temperature and ``.include CACE\{DUT_path\}`` were added.
     - CACE substitutes only names in the ``CACE{name}`` form, and inside an xschem attribute the braces must be escaped. The plain bench leaves the library, corner and netlists to gaiter.
   * - cace/templates/lpf.sch
     - The ``op`` figures are no longer printed. An ``echo`` writes both cut-offs as one line to ``CACE{simpath}/CACE{filename}_CACE{N}.data``.
     - CACE reads its figures from that file only, as space-separated columns.
   * - cace/flicker_detector.yaml
     - In both filter parameters the template is lpf.sch, the variables are ``[fc_fast_hz, null]`` and ``[null, fc_slow_hz]``, and ``spiceinit_path`` names cace/templates/spiceinit.
     - The one template writes both figures, and CACE assigns columns by position. Without ``spiceinit_path`` CACE copies the kit's spinit (by the source), which does not set one thread.
   * - cace/templates/spiceinit
     - New, with ``set ngbehavior=hsa``, ``set ng_nomodcheck`` and ``set num_threads=1``.
     - These are the project's settings for standalone ngspice runs.
   * - xschem/flicker_detector.sch and xschem/flicker_detector.sym
     - New. The schematic places flicker_bias and flicker_lpf unconnected, and the symbol has no pins.
     - CACE always netlists the schematic named after the datasheet into build/netlist/schematic/flicker_detector.spice and needs its symbol for the testbench. The project has neither. The wrapper makes that netlist carry the two cells, which the bench instantiates directly.
   * - xschem/xschemrc
     - ``set lvs_netlist 1`` appended, from run 2 onward.
     - The project's Makefile netlists with this setting. Without it xschem writes the junction geometry (ad, as, pd, ps, nrd, nrs) of every device, which moves the cut-offs (see Results).
   * - cace/flicker_detector_typical.yaml
     - A second datasheet in which both filter parameters also set vdd and temperature to their typical values only.
     - A parameter's condition replaces only the default conditions it names. In the committed datasheet vdd and temperature keep their minimum, typical and maximum, so CACE runs nine simulations for each filter parameter.
   * - cace/templates/lpf_broken.sch and cace/flicker_detector_broken.yaml
     - The fast measure asks for a gain of -300 dB, which the response never reaches.
     - This checks what CACE does with a failed measure.
   * - cace/flicker_detector_worktree.yaml
     - The working tree's datasheet at the end of the trial, with the tool changes of cace/flicker_detector.yaml above.
     - That datasheet had meanwhile gained typical-only vdd and temperature in both filter parameters and a ``testbench: benches`` path. The CACE 2.13.0 command line takes templates from the ``templates`` path only, by default cace/templates, and does not read ``testbench``.

The template's code block begins and ends as follows, shown without xschem's brace escapes. The lines between are those of benches/lpf.sp.

.. code-block:: text

   .lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}
   .include CACE{DUT_path}
   .option gmin=1e-15 temp=CACE{temperature}

   vdd vdd 0 dc CACE{vdd}
   ...
   meas ac fc_slow_hz when gain_slow=-3.0103
   echo $&fc_fast_hz $&fc_slow_hz > CACE{simpath}/CACE{filename}_CACE{N}.data
   .endc

Runs
----

Every CACE run was started in the copy with the kit named in the environment.

.. code-block:: sh

   cd /tmp/cace-trial/flicker_detector
   export PDK_ROOT=/opt/pdk PDK=sky130A

   # run 1, the datasheet as adapted, before lvs_netlist
   /tmp/cace-venv/bin/cace cace/flicker_detector.yaml -p lpf_fast_cutoff lpf_slow_cutoff \
       -j 2 -s schematic --no-progress-bar

   # run 2, typical conditions only
   /tmp/cace-venv/bin/cace cace/flicker_detector_typical.yaml -p lpf_fast_cutoff lpf_slow_cutoff \
       -j 2 -s schematic --no-progress-bar --run-path runs-typical

   # run 3, a failed measure
   /tmp/cace-venv/bin/cace cace/flicker_detector_broken.yaml -p lpf_fast_cutoff \
       -j 2 -s schematic --no-progress-bar --run-path runs-broken

   # run 4, the fast cut-off alone
   /tmp/cace-venv/bin/cace cace/flicker_detector_typical.yaml -p lpf_fast_cutoff \
       -j 2 -s schematic --no-progress-bar --run-path runs-fast

   # run 5, the working tree's datasheet
   /tmp/cace-venv/bin/cace cace/flicker_detector_worktree.yaml -p lpf_fast_cutoff lpf_slow_cutoff \
       -j 2 -s schematic --no-progress-bar --run-path runs-worktree

The option ``-j 2`` sizes CACE's job pool, and by the source each ngspice run holds one job of it, so no more than two ngspice processes ran at once. Each run first netlisted flicker_detector.sch with xschem and then, for every condition set, substituted the template, netlisted it and ran ``ngspice --batch`` in its own folder.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulations
     - Time reported by CACE
     - Exit status
   * - 1
     - 18
     - 0:00:47
     - 0
   * - 2
     - 2
     - 0:00:04
     - 0
   * - 3
     - 1
     - 0:00:04
     - 2
   * - 4
     - 1
     - 0:00:03
     - 0
   * - 5
     - 2
     - 0:00:04
     - 0

By the source, CACE's exit status is 0 when every parameter passes, 1 on an error, 2 when a figure misses its limits, 3 for an unknown result and 4 for a cancelled run, and option ``--nofail`` forces 0. The runs here showed 0 and 2 only.

For comparison, the plain bench was run twice with ngspice alone at tt, 1.0 V and 27 °C, once on the project's netlists and once on the netlist that CACE wrote in run 1. Each deck is benches/lpf.sp with the model library, the netlists, ``.param vdd=1.0`` and ``.option temp=27`` added after the title, run as ``ngspice -b deck.sp`` with a .spiceinit of the project's three settings beside it, in /tmp/cace-trial/plain-project and /tmp/cace-trial/plain-cace.

Results
-------

Run 1 swept vdd and temperature at tt, since the parameters name only the corner. Both parameters passed.

.. list-table::
   :header-rows: 1

   * - Temperature (°C)
     - vdd (V)
     - fc_fast_hz (Hz)
     - fc_slow_hz (Hz)
   * - 0
     - 0.9
     - 83.824
     - 9.051
   * - 27
     - 0.9
     - 86.559
     - 9.337
   * - 70
     - 0.9
     - 94.207
     - 10.251
   * - 0
     - 1.0
     - 91.124
     - 9.841
   * - 27
     - 1.0
     - 93.053
     - 10.038
   * - 70
     - 1.0
     - 99.797
     - 10.854
   * - 0
     - 1.1
     - 97.280
     - 10.508
   * - 27
     - 1.1
     - 98.326
     - 10.608
   * - 70
     - 1.1
     - 104.428
     - 11.354

The column headed Typ Value in CACE's summary is by default the median of a parameter's simulations, not the simulation at the typical conditions. For run 1 it showed the 70 °C and 0.9 V row.

The typical-only runs and the plain bench gave the following cut-offs at tt, 1.0 V and 27 °C.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - fc_fast_hz (Hz)
     - fc_slow_hz (Hz)
   * - CACE run 2
     - CACE, with lvs_netlist
     - 93.909
     - 10.064
   * - CACE run 4
     - CACE, with lvs_netlist
     - 93.909
     - not read
   * - CACE run 5
     - CACE, with lvs_netlist
     - 93.909
     - 10.064
   * - plain ngspice
     - project build/netlist
     - 93.90901
     - 10.06400
   * - plain ngspice
     - CACE run 1, without lvs_netlist
     - 93.05319
     - 10.03797

With the same netlist the two back ends agree to the digits that CACE keeps. The figure in the .data file has the precision of ngspice's ``echo``, five or six significant digits. The junction geometry that xschem writes without lvs_netlist lowers the cut-offs, so the netlisting setting must match between the back ends before a figure is compared.

In run 3 the fast measure failed. ngspice printed ``meas ac fc_fast_hz when gain_fast=-3.000000e+02 failed!`` on its standard output and ``Error: &fc_fast_hz: no such variable.`` on its standard error, and still exited with status 0. The ``echo`` then wrote the slow cut-off alone, and CACE read it as fc_fast_hz. The parameter failed only because that value lies below the fast filter's minimum. CACE does not look at ngspice's output for failed measures, so a missing figure shifts the columns without an error.

Two more hazards concern calls made side by side. The testbench netlisting uses the kit's xschemrc rather than the project's, and that file opens TCP port 2022 for a waveform viewer at every netlisting, as xschem_stderr.out in each run folder shows. CACE's source names the run folder inside the run path from the start time to the second, so two calls that share a run path and start in the same second would share a folder. Neither hazard caused a failure in these runs.

Each run writes the following files under the run path, by default runs/.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - RUN_<date>_<time>/summary.md
     - the datasheet table with limits, minimum, median and maximum, and pass or fail
   * - RUN_<date>_<time>/parameters/<parameter>/simulation_summary.csv
     - one row for each simulation, with the conditions that vary and the parameter's figures
   * - RUN_<date>_<time>/parameters/<parameter>/run_<n>/lpf_<n>.data
     - the line written by the template's ``echo``
   * - RUN_<date>_<time>/parameters/<parameter>/run_<n>/conditions.yaml
     - the condition values substituted into that simulation
   * - RUN_<date>_<time>/parameters/<parameter>/run_<n>/ngspice_stdout.out and ngspice_stderr.out
     - ngspice's output, kept whenever it is not empty

Conclusion
----------

CACE 2.13.0 runs both filter parameters from the adapted copy, and with the same netlisting its figures equal those of the plain bench. ``gaiter run --backend cace`` can therefore call it. The back end has to generate the copy's adaptations for each bench, namely the schematic template with the ``echo`` line, the wrapper schematic and symbol, lvs_netlist in the xschemrc and the spiceinit. It should pin every condition it means to hold at typical, give each call its own run path and pass ``-j`` no larger than its share of cores. It must also judge each run folder's ngspice output with gaiter's own failure patterns, because CACE takes a shifted column for a figure.

The command that produces fc_fast_hz at tt, 1.0 V and 27 °C from the copy is run 4.

.. code-block:: sh

   cd /tmp/cace-trial/flicker_detector
   PDK_ROOT=/opt/pdk PDK=sky130A /tmp/cace-venv/bin/cace cace/flicker_detector_typical.yaml \
       -p lpf_fast_cutoff -j 2 -s schematic --no-progress-bar --run-path runs-fast

Its figure lands in runs-fast/RUN_<date>_<time>/parameters/lpf_fast_cutoff/run_0/lpf_0.data as the first column, and in simulation_summary.csv of the same parameter folder under the heading fc_fast_hz.

The cace back end
-----------------

``gaiter run DATASHEET PARAMETER... --backend cace`` runs the chosen ngspice parameters through CACE instead of gaiter's own worker pool. bench.tcl skips the parameters that gaiter cannot run, calls ``gaiter::cace::run`` in lib/gaiter/cace.tcl with the others, and writes results.json from the records it gets back, as it does for the plain back end. The back end builds its own copy of the trial's adaptations from the project's files at every call, so nothing under cace/ or xschem/ is changed for it.

.. list-table::
   :header-rows: 1

   * - Argument
     - Meaning
   * - ROOT
     - the repository root
   * - DATASHEET_PATH
     - the datasheet, for example cace/flicker_detector.yaml
   * - NAMES
     - the parameters to run, each with an ngspice template
   * - OUT
     - the run folder of ``gaiter run``, under which the copy goes to OUT/cace
   * - JOBS
     - the worker count, passed to ``cace -j``

The call returns one record for each CACE simulation, a dict with the following keys.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - parameter
     - the parameter's name
   * - point
     - the condition values of the simulation, read from its conditions.yaml, under the names that gaiter::datasheet::parameters gives
   * - folder
     - the simulation's folder in CACE's run folder
   * - errors
     - every cause found against the simulation, empty when it is good
   * - figures
     - the parameter's figures from the data file, under lower-case names

Operation
~~~~~~~~~

The program is $GAITER_CACE if that is set, else build/cace-venv/bin/cace under the root, else cace on PATH. .ci/run installs cace 2.13.0 into build/cace-venv. Without a program the call fails with the commands that install it. The back end then writes the copy under OUT/cace, deleting any earlier one.

.. list-table::
   :header-rows: 1

   * - File in OUT/cace
     - Content
   * - cace/<datasheet>.yaml
     - The chosen parameters only. Every condition is an enumeration of the values that gaiter::datasheet::parameters gives, quoted and without a unit, so that CACE hands each value to the deck as the datasheet writes it. The tool entry names the template, the variables padded with null and the spiceinit.
   * - cace/templates/<bench>.sch
     - The bench as the code block of an xschem schematic, one for each bench of the chosen parameters.
   * - cace/templates/spiceinit
     - gaiter's settings for a standalone deck, those of the plain back end with its seed.
   * - xschem/<datasheet name>.sch and .sym
     - The wrapper that places every cell the benches instantiate, and a symbol without pins.
   * - xschem/xschemrc
     - The project's xschemrc, sourced, with ``set lvs_netlist 1`` as the Makefile netlists.
   * - kit/<PDK>
     - Links to the kit's files, with the xschemrc replaced (see Special cases).
   * - runs/RUN_<date>_<time>
     - CACE's run folder.
   * - cace.log
     - CACE's output.

The template's code block holds the bench without its title and its ``.end``, after these lines.

.. code-block:: text

   .lib <kit>/libs.tech/combined/sky130.lib.spice CACE{corner}
   .temp CACE{temperature}
   .param <name>=CACE{<name>}
   .include CACE{DUT_path}

A ``.param`` line is written for every condition other than corner and temperature, as the plain deck writes them, because CACE sweeps only the names that its template uses. Each ``{name}`` of a condition in the bench becomes ``CACE{name}``, and brace expressions such as ``{vdd / 2}`` are left to ngspice. Before the bench's last ``.endc`` an ``echo`` writes every figure of the bench's parameters as one line to ``CACE{simpath}/CACE{filename}_CACE{N}.data``. In the schematic a brace is escaped with one backslash, and a quote or a backslash with three more, because xschem removes escapes twice.

CACE is then called in the copy with the kit environment of the copy.

.. code-block:: sh

   cace OUT/cace/cace/<datasheet>.yaml -p NAME... -j JOBS -s schematic --no-progress-bar \
       --run-path OUT/cace/runs

Exit status 0 and 2 are normal, since 2 only means that a figure missed CACE's reading of the limits, and gaiter judges the limits itself. Any other status is added to the errors of every record. A call that leaves no run folder fails.

Each simulation folder is judged as follows. Every finding is a cause in the record's errors, and gaiter then counts the run as failed.

.. list-table::
   :header-rows: 1

   * - Check
     - Cause when it fails
   * - conditions.yaml exists, parses and has every condition and N
     - conditions.yaml is missing, does not parse, or has no NAME
   * - ngspice_stdout.out exists
     - ngspice wrote no output
   * - no line of ngspice_stdout.out or ngspice_stderr.out matches gaiter::ngspice::failures
     - the line, with the file's name
   * - the code of the netlisted deck equals that of the substituted template, and no ``CACE{...}`` is left in it
     - the first line that differs, or the placeholder
   * - the data file exists and has one line with one number for each column
     - the file is missing, or the count of lines or columns, or the word that is not a number
   * - every spec figure of the parameter is one of its variables
     - the figure is not among the variables of the parameter

A parameter whose folder CACE did not write gets one record that says so. A parameter with fewer simulation folders than its conditions make gets one more record with the two counts.

Special cases
~~~~~~~~~~~~~

CACE netlists each testbench with the xschemrc of the kit under PDK_ROOT, and that file opens TCP port 2022 for a waveform viewer. The back end therefore sets PDK_ROOT for CACE to OUT/cace/kit, a folder of symbolic links to the real kit in which only libs.tech/xschem/xschemrc is replaced by one that sources the kit's and clears the port. The device netlisting already uses the copy's xschemrc, which sources the project's, and the project's clears the port as well. The xschem output of each simulation then has no ``setup_tcp_bespice`` line. The template names the real kit's model library, so the decks do not depend on the links. Deleting the copy with ``rm -rf`` or Tcl's ``file delete -force`` removes the links and leaves the kit alone.

The model section comes from ``.lib`` with the corner's name, where the plain back end copies the section's lines and sets the mismatch switch. For the five process corners with typical resistors and capacitors the two are the same models. Corners of the limits file with other resistor or capacitor files cannot be given, and bench.tcl refuses ``--corner`` and ``--samples`` with this back end. A samples condition is dropped, so a mismatch parameter runs once, with the plain back end's nominal seed.

Parameters that share a bench share one template, and the template's ``.param`` lines come from the first of them. They must therefore have the same condition names, and the build fails otherwise. A figure is read with ``$&name`` at the end of the control block, so it must be a vector of the last plot. The data file keeps the five or six significant digits of ngspice's ``echo``.

xschem substitutes ``@name`` in a code block where name is an attribute of the block (``@value`` or ``@name``). Such text is not escaped, and the deck check fails the simulation if it ever changes a deck.

CACE's own netlist sources other than the schematic, its plots, collation and user scripts are not used.

Comparison of the back ends
---------------------------

``make check-cace`` runs lpf_fast_cutoff through both back ends at the datasheet's conditions (tt, 27 °C and 1.0 V) and holds fc_fast_hz of CACE against that of the plain back end within 0.1 %, relative to the plain value. bin/compare-backends pairs the runs of the two results.json files by their conditions and fails on a failed run, a missing figure, an unpaired run or a difference beyond the tolerance.

.. code-block:: sh

   bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff -j 2 --out build/gaiter/run/plain
   bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff -j 2 --backend cace --out build/gaiter/run/cace
   bin/compare-backends build/gaiter/run/plain/results.json build/gaiter/run/cace/results.json \
       lpf_fast_cutoff fc_fast_hz 0.001

``make check-cace`` gave the following figures and passed.

.. list-table::
   :header-rows: 1

   * - Back end
     - fc_fast_hz (Hz)
   * - plain ngspice
     - 93.90901
   * - CACE
     - 93.909

The difference is 1.06e-05 %, which is the rounding of ``echo``. The call of ``gaiter run`` with the cace back end took 7 s of wall time. The netlist that CACE wrote with the copy's xschemrc carries the same flicker_lpf and flicker_bias subcircuits as build/netlist.

Two more calls were made with the cace back end. ``bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff lpf_slow_cutoff -j 2 --backend cace --out build/gaiter/run/cace-both`` ran both filter parameters from the one lpf template and gave 93.909 Hz and 10.064 Hz. ``bin/gaiter run cace/flicker_detector.yaml bias_sink_current -j 2 --backend cace --out build/gaiter/run/cace-bias`` ran the 45 simulations of the bias parameter over corner, temperature and vdd in 3 min 46 s, all without a cause, with iu_pa from 3.919 pA to 9.74 pA. A copy of the lpf bench with the fast measure at -300 dB, run for both filter parameters through ``gaiter::cace::run`` from a scratch datasheet, gave CACE exit status 1 and records that name the failed measure, ngspice's two errors and a data file of one column instead of two.
