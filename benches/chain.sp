flicker chain: bias, filters, comparator and Schmitt trigger from a vdd ramp, edges over 8 flicker periods
.option gmin=1e-15 method=gear

* The rail ramps from 0 V in 1 ms with the flicker already running. The
* comparator and the Schmitt trigger have sources of their own on the
* same ramp, so that their currents can be read.
vdd vdd 0 pwl(0 0 1m {vdd})
vcomparator comparator_supply 0 pwl(0 0 1m {vdd})
vschmitt schmitt_supply 0 pwl(0 0 1m {vdd})
vin in 0 dc 0.5 sin(0.5 {amp} 100 0 0 0)
xbias vdd 0 nbias pbias start flicker_bias
xfilters in fast slow nbias start 0 flicker_lpf
xcomparator fast slow compared pbias comparator_supply 0 flicker_comparator
xschmitt compared out schmitt_supply 0 flicker_schmitt

* The input was present before the rail, so the outputs start at its
* level.
.ic v(fast)=0.5 v(slow)=0.5

.control
set wr_singlescale
set wr_vecnames
tran 20u 140m

* means over the eight periods that the edges are counted in
meas tran comparator_a avg i(vcomparator) from=50m to=130m
meas tran schmitt_a avg i(vschmitt) from=50m to=130m
let comparator_na = -comparator_a * 1e9
let schmitt_na = -schmitt_a * 1e9

* least voltage across the comparator's tail
let tail_drop = v(comparator_supply) - v(xcomparator.tail)
meas tran tail_headroom_v min tail_drop from=50m to=130m

* the filters' difference, which the comparator must turn into edges
let difference = v(fast) - v(slow)
meas tran peak_up_v max difference from=50m to=130m
meas tran peak_down_v min difference from=50m to=130m
let peak_up_mv = peak_up_v * 1000
let peak_down_mv = peak_down_v * 1000
print comparator_na schmitt_na tail_headroom_v peak_up_mv peak_down_mv

* edge_errors is counted by bin/edges from this file
wrdata edges.txt v(in) v(out) v(vdd)
.endc
.end
