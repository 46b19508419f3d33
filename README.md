# gaiter

gaiter is a Tcl sizing tool for nanowatt analog blocks on SKY130. It reads a CACE-style datasheet, sizes devices from equations and ngspice runs, writes the sizes into xschem schematics and runs the datasheet benches. Its first design is the light-flicker clock: a detector on a 1 V rail that turns the 100 Hz flicker of room lighting into a 50 Hz clock, and a level shifter to 3.3 V.

This release holds the first cell of the detector, the filter pair flicker_lpf, from its datasheet through sizing, schematic, layout and sign-off. The other cells are listed as open items in signoff/pending.

## Use

    make          # size, netlist, layout, cut-off check and sign-off
    make test     # the unit tests, then the same build and sign-off

The targets of the main job can also be run one at a time.

| target | does |
|---|---|
| `make size` | runs `bin/gaiter size`, which sizes the filter and writes the sizes into xschem/ |
| `make netlist` | xschem writes build/netlist/flicker_lpf.spice |
| `make layout` | Magic draws the cell from the netlist's sizes into build/layout/ |
| `make check-cutoff` | holds the predicted cut-offs against a fresh .ac run and the datasheet targets |
| `make corners` | runs the lpf bench on the extracted cell at all six corners |
| `make signoff` | runs `signoff run signoff/flicker_clock.toml` |

`bin/gaiter predict cace/flicker_detector.yaml sizing/lpf.tcl` prints the sizes and predicted cut-offs without writing anything.

## Tools

gaiter needs Tcl 8.6 with tcllib, ngspice 45, xschem, Magic, Netgen and the sky130A kit under $PDK_ROOT. Sign-off is the machine's `signoff` command, which the project needs and does not contain. Its last line is the verdict, and only the line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is an open item listed in signoff/pending.

CACE itself is not used yet. gaiter reads its datasheet format and runs the benches with plain ngspice.

## Layout of the repository

| folder | contents |
|---|---|
| bin/, lib/gaiter/ | the command and its datasheet reader, TOML reader, ngspice runner and schematic writer |
| cace/ | the detector's datasheet |
| sizing/ | the sizing rule of each block |
| xschem/ | schematics and symbols |
| layout/ | Magic scripts that draw each cell |
| benches/ | ngspice decks that gaiter and signoff run |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, their inputs and the planted faults |
| doc/ | the cell description and the design review table |
