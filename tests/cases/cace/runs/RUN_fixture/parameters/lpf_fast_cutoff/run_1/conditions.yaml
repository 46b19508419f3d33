DUT_path: /tmp/cace-fixture/build/netlist/schematic/flicker_detector.spice
N: 1
corner: ss
filename: lpf
simpath: /tmp/cace-fixture/runs/RUN_fixture/parameters/lpf_fast_cutoff/run_1
temperature: '27'
vdd: '1.0'
