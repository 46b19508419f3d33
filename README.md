# gaiter

gaiter is a Tcl sizing tool for nanowatt analog blocks on SKY130. It reads a CACE-style datasheet, sizes devices from equations and ngspice runs, writes the sizes into xschem schematics and runs the datasheet benches. Its first design is the light-flicker clock: a detector on a 1 V rail that turns the 100 Hz flicker of room lighting into a 50 Hz clock, and a level shifter to 3.3 V.

This release holds five cells of the detector, from the datasheet through sizing, schematic, layout and sign-off: the filter pair flicker_lpf, its bias flicker_bias, a self-biased picoampere reference that sets the gate of the filter sinks and releases the filters at power-up, the comparator flicker_comparator with built-in hysteresis, the Schmitt trigger flicker_schmitt, and the divide-by-two flicker_divider. The schematic of the whole detector, flicker_detector, joins them and gives the 50 Hz clock, and the clock rows hold that schematic until its layout is drawn. The level shifter, and the figures that are not met yet, are listed as open items in signoff/pending.

## Use

    make          # size, netlist, layout, cut-off check and sign-off
    make test     # the unit tests, then the same build and sign-off

The targets of the main job can also be run one at a time.

| target | does |
|---|---|
| `make size` | runs `bin/gaiter size` with the filter, bias, comparator, Schmitt and divider rules in turn, which write the sizes into xschem/, and netlists the Schmitt trigger before the divider rule, whose bench clocks the divider with it |
| `make netlist` | xschem writes build/netlist/CELL.spice for each cell |
| `make layout` | Magic draws each cell from its netlist's sizes into build/layout/CELL/ |
| `make check-cutoff` | holds the predicted cut-offs against a fresh .ac run on the bias and against the datasheet targets |
| `make check-bias` | holds the predicted sink current against a fresh run of the bias bench at tt |
| `make check-comparator` | holds the predicted hysteresis window against a fresh run of the comparator bench at tt |
| `make check-schmitt` | holds the predicted thresholds against a fresh run of the Schmitt bench at tt |
| `make check-divider` | holds the predicted mean current of the divider against a fresh run of the divider bench at tt |
| `make check-cace` | runs lpf_fast_cutoff through gaiter's ngspice runs and through CACE, and holds fc_fast_hz of the two within 0.1 % |
| `make corners` | runs the lpf, bias, bias_start, comparator, schmitt, chain and divider benches on the extracted cells at all six corners, bias_start at eight flicker phases, and the clock bench on the detector's schematic |
| `make mismatch` | runs the lpf bench over 30 mismatch samples at tt and holds the sigma of slow minus fast against a Pelgrom hand calculation |
| `make signoff` | runs `signoff run signoff/flicker_clock.toml` |

`bin/gaiter predict cace/flicker_detector.yaml sizing/lpf.tcl` prints the sizes and predicted figures without writing anything, and so does the same command with each of the other rules. `bin/gaiter size` refuses to write sizes whose predicted figures miss the datasheet's typical values by more than 1.5 times, or whose devices alone take more area than the detector's budget of 10,000 um2.

The datasheet itself is read and run with three more commands, which the gaiter manual in doc/ describes.

    bin/gaiter read cace/flicker_detector.yaml                       # the parameters, limits and conditions
    bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff --corner tt,ss_cold,ff_hot
    bin/gaiter report build/gaiter/run/flicker_detector/results.json # Markdown and plots

`gaiter run` runs each parameter's bench over its conditions on all cores and exits non-zero on any miss, failed run or missing figure. It runs on the schematic netlists, and its figures are the designer's view while working. Sign-off is only what the `signoff` command says. doc/datasheet/ holds the report of `bin/gaiter run cace/flicker_detector.yaml` with its plots, as `gaiter report` wrote it, in which the clock parameters fail because their bench was not built then. The clock bench's figures come from its post script bin/clock, which `gaiter run` does not call, so those parameters still fail there.

## Tools

gaiter needs Tcl 8.6 with tcllib and TclX, Python 3 with PyYAML, ngspice 45, xschem, Magic, Netgen, gnuplot and the sky130A kit under $PDK_ROOT. Sign-off is the machine's `signoff` command, which the project needs and does not contain. Its last line is the verdict, and only the line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is an open item listed in signoff/pending.

gaiter reads CACE's datasheet format as CACE 2.13.0 reads it, with PyYAML's safe_load, and accepts at each level the keys that CACE 2.13.0 reads or writes there, which the gaiter manual lists. It runs the benches with plain ngspice from Tcl. CACE 2.13.0, installed by .ci/run into build/cace-venv, is a second back end of `gaiter run` (`--backend cace`), used by `make check-cace`. The note CACE trial in doc/ says what it needed and where it falls short.

The TOML reader of lib/gaiter/toml.tcl is the project's own. A version that read the file with Python's tomllib and converted it with tcllib's json package gave the same dicts for the limits file, but failed eight of the reader's tests. tomllib words its errors differently, reports one unterminated array on the line after, and accepts `[spec.row]`, a dotted table that the reader refuses. Each load also started a Python interpreter, at about 170 ms against 12 ms.

## Layout of the repository

| folder | contents |
|---|---|
| bin/, lib/gaiter/ | the command and its datasheet reader, TOML reader, ngspice runner, sweeps, bench runner, report, CACE back end and schematic writer, bin/ready, which finds t_ready in a run of the start bench, bin/edges, which counts the Schmitt trigger's edges in a run of the chain bench, and bin/clock, which counts the clock's edges and finds its start in a run of the clock or divider bench |
| cace/ | the detector's datasheet |
| study/ | short ngspice decks behind design choices, run as `study/run DECK CORNER` |
| sizing/ | the sizing rule of each block |
| xschem/ | schematics and symbols, and the scripts that type out the bias, comparator, Schmitt, divider and detector schematics |
| layout/ | Magic scripts that draw each cell, and the drawing procedures that they share |
| benches/ | ngspice decks that gaiter and signoff run |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, their inputs and the planted faults |
| doc/ | the manual of the tool, the cell descriptions, the detector's datasheet report, the CACE trial and the design review table |
