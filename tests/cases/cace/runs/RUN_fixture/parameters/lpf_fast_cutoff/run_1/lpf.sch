v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value=".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 27
.param vdd=1.0
.include /tmp/cace-fixture/build/netlist/schematic/flicker_detector.spice

vdd vdd 0 dc 1.0
vin in 0 dc 0.5 ac 1
xdut in fast slow nbias start 0 flicker_lpf

.control
ac dec 50 0.01 100k
let gain_fast = db(v(fast)/v(fast)[0])
let gain_slow = db(v(slow)/v(slow)[0])
meas ac fc_fast_hz when gain_fast=-3.0103
meas ac fc_slow_hz when gain_slow=-3.0103
echo $&fc_fast_hz $&fc_slow_hz > /tmp/cace-fixture/runs/RUN_fixture/parameters/lpf_fast_cutoff/run_1/lpf_1.data
.endc
"}
