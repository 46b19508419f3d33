flicker_schmitt thresholds and current on a slow input
.option gmin=1e-15 method=gear

* The input rises from 0 V to the rail in 10 ms and falls back in 10 ms,
* a thousand times slower than the comparator's edges.
vdd vdd 0 dc {vdd}
vin in 0 pwl(0 0 10m {vdd} 20m 0 25m 0)
xdut in out vdd 0 flicker_schmitt

.control
tran 2u 25m
let level = v(out) - 0.5 * v(vdd)
meas tran fall_s when level=0 fall=1
meas tran rise_s when level=0 rise=1
meas tran high_v find v(in) at=fall_s
meas tran low_v find v(in) at=rise_s
let window_v = high_v - low_v

* mean over both ramps, and the static current with the input low
meas tran ramp_a avg i(vdd) from=0 to=20m
meas tran static_a avg i(vdd) from=22m to=25m
let ramp_na = -ramp_a * 1e9
let static_na = -static_a * 1e9
print high_v low_v window_v ramp_na static_na
.endc
.end
