flicker_bias start sequence: release of the join and t_ready after a vdd ramp
.option gmin=1e-15

* The rail ramps from 0 V in 1 ms with the flicker already running. It
* steps by step volts at 100 ms, which is 0 unless a run sets it.
.param step=0
vdd vdd 0 pwl(0 0 1m {vdd} 100m {vdd} 100.01m {vdd + step})
vin in 0 dc 0.5 sin(0.5 {amp} 100 0 0 {phase})
xbias vdd 0 nbias pbias start flicker_bias
xdut in fast slow nbias start 0 flicker_lpf

* comparator tail, a pfet_01v8_lvt of five reference units, on its own supply
vtail tail_supply 0 pwl(0 0 1m {vdd})
vtail_drain tail_drain 0 dc 0.5
xtail tail_drain pbias tail_supply tail_supply sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=5

* The input was present before the rail, so the outputs start at its
* level. Without uic the operating point at t = 0 holds them there with
* the rail at 0 V, and every other node agrees with them.
.ic v(fast)=0.5 v(slow)=0.5

.control
set wr_singlescale
set wr_vecnames
tran 20u 140m
let last = length(time) - 1

* start and the boost against half the rail
let start_level = v(start) - 0.5 * v(vdd)
let boost_level = v(xbias.boost_n) - 0.5 * v(vdd)
meas tran start_s when start_level=0 rise=1
meas tran boost_s when boost_level=0 rise=last

* Falls of start and rises of the boost after start first rises, 1 each
* when nothing re-triggers. Before the bias runs, boost_n may sit high.
let start_high = start_level gt 0
let boost_high = boost_level gt 0
let running = time[0,last - 1] gt start_s
let start_falls = mean(start_high[0,last - 1] * (1 - start_high[1,last]) * running) * last
let boost_rises = mean((1 - boost_high[0,last - 1]) * boost_high[1,last] * running) * last

* A start that never falls is released at the end of the run.
if start_falls > 0
  meas tran release_s when start_level=0 fall=last
else
  let release_s = time[last]
end

* slow output 1 ms after release against its mean over four periods before the step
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
let fast_initial_v = v(fast)[0]
let slow_initial_v = v(slow)[0]
print start_ms boost_ms release_ms slow_offset_mv start_falls boost_rises fast_initial_v slow_initial_v

* t_ready is found by bin/ready from this file
wrdata ready.txt v(in) v(fast) v(slow)
.endc
.end
