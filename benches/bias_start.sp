flicker_bias start sequence: release of the join and t_ready after a vdd ramp
.option gmin=1e-15

* The rail ramps from 0 V in 1 ms with the flicker already running. It
* steps by step volts at 60 ms, which is 0 unless a run sets it.
.param step=0
vdd vdd 0 pwl(0 0 1m {vdd} 60m {vdd} 60.01m {vdd + step})
vin in 0 dc 0.5 sin(0.5 {amp} 100 0 0 {phase})
xbias vdd 0 nbias pbias start flicker_bias
xdut in fast slow nbias start 0 flicker_lpf

* the input was present before the rail, so the outputs start at its level
.ic v(fast)=0.5 v(slow)=0.5

* comparator tail, a pfet_01v8_lvt of five reference units, on its own supply
vtail tail_supply 0 pwl(0 0 1m {vdd})
vtail_drain tail_drain 0 dc 0.5
xtail tail_drain pbias tail_supply tail_supply sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=5

.control
set wr_singlescale
set wr_vecnames
tran 20u 100m uic
let last = length(time) - 1

* start and the boost against half the rail
let start_level = v(start) - 0.5 * v(vdd)
let boost_level = v(xbias.boost_n) - 0.5 * v(vdd)
meas tran start_s when start_level=0 rise=1
meas tran boost_s when boost_level=0 rise=last

* A start that is still high at the end of the run is released there.
meas tran release_s when start_level=0 fall=last
if start_level[last] > 0
  let release_s = time[last]
end

* slow output 1 ms after release against its mean over the last four periods
meas tran slow_mean_v avg v(slow) from=60m to=100m
let after = release_s + 1e-3
if after > time[last]
  let after = time[last]
end
meas tran slow_after_v find v(slow) at=$&after

let start_ms = start_s * 1000
let boost_ms = boost_s * 1000
let release_ms = release_s * 1000
let slow_offset_mv = (slow_after_v - slow_mean_v) * 1000
print start_ms boost_ms release_ms slow_offset_mv

* t_ready is found by bin/ready from this file
wrdata ready.txt v(in) v(fast) v(slow)
.endc
.end
