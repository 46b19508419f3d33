# gaiter

gaiter is a Tcl sizing tool for nanowatt analog blocks on SKY130. It reads a CACE-style datasheet, sizes devices from equations and ngspice runs, writes the sizes into xschem schematics and runs the datasheet benches. Its first design is the light-flicker clock: a detector on a 1 V rail that turns the 100 Hz flicker of room lighting into a 50 Hz clock, and a level shifter to 3.3 V.

This release holds the first two cells of the detector, from the datasheet through sizing, schematic, layout and sign-off: the filter pair flicker_lpf and its bias flicker_bias, a self-biased picoampere reference that sets the gate of the filter sinks and releases the filters at power-up. The other cells, and the figures of flicker_bias that are not met yet, are listed as open items in signoff/pending.

## Use

    make          # size, netlist, layout, cut-off check and sign-off
    make test     # the unit tests, then the same build and sign-off

The targets of the main job can also be run one at a time.

| target | does |
|---|---|
| `make size` | runs `bin/gaiter size` with the filter rule and then the bias rule, which write the sizes into xschem/ |
| `make netlist` | xschem writes build/netlist/flicker_lpf.spice and build/netlist/flicker_bias.spice |
| `make layout` | Magic draws each cell from its netlist's sizes into build/layout/CELL/ |
| `make check-cutoff` | holds the predicted cut-offs against a fresh .ac run on the bias and against the datasheet targets |
| `make check-bias` | holds the predicted sink current against a fresh run of the bias bench at tt |
| `make corners` | runs the lpf, bias and bias_start benches on the extracted cells at all six corners, the last at eight flicker phases |
| `make mismatch` | runs the lpf bench over 30 mismatch samples at tt and holds the sigma of slow minus fast against a Pelgrom hand calculation |
| `make signoff` | runs `signoff run signoff/flicker_clock.toml` |

`bin/gaiter predict cace/flicker_detector.yaml sizing/lpf.tcl` prints the sizes and predicted figures without writing anything, and so does the same command with sizing/bias.tcl.

## Tools

gaiter needs Tcl 8.6 with tcllib, ngspice 45, xschem, Magic, Netgen and the sky130A kit under $PDK_ROOT. Sign-off is the machine's `signoff` command, which the project needs and does not contain. Its last line is the verdict, and only the line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is an open item listed in signoff/pending.

CACE itself is not used yet. gaiter reads its datasheet format and runs the benches with plain ngspice.

## Layout of the repository

| folder | contents |
|---|---|
| bin/, lib/gaiter/ | the command and its datasheet reader, TOML reader, ngspice runner and schematic writer, and bin/ready, which finds t_ready in a run of the start bench |
| cace/ | the detector's datasheet |
| study/ | short ngspice decks behind design choices, run as `study/run DECK CORNER` |
| sizing/ | the sizing rule of each block |
| xschem/ | schematics and symbols, and the script that types out the regular bias schematic |
| layout/ | Magic scripts that draw each cell |
| benches/ | ngspice decks that gaiter and signoff run |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, their inputs and the planted faults |
| doc/ | the cell description and the design review table |
