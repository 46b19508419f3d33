flicker clock: the detector's 50 Hz clock from a vdd ramp, its start, edges and current
* The divider's latches need the tolerances and the step limit of the
* divider bench, whose deck says why. Here 2 us gave the same first edges
* as without it, within 1 us.
.option gmin=1e-15 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-16 chgtol=1e-17

* The rail ramps from 0 V in 1 ms while the input and its flicker are
* already present. The run holds a first edge as late as 50 ms, the
* eight clock cycles after it and a margin of three flicker periods.
vdd vdd 0 pwl(0 0 1m {vdd})
vin in 0 dc 0.5 sin(0.5 {amp} 100 0 0 0)
xdut in clk vdd 0 flicker_detector
.ic v(xdut.fast)=0.5 v(xdut.slow)=0.5

.control
set wr_singlescale
set wr_vecnames
tran 20u 240m 0 2u

* Iu, the current of each of the eleven filter sinks, which the input
* supplies, over eight whole flicker periods once the filters have settled
meas tran input_a avg i(vin) from=160m to=240m
let iu_pa = -input_a / 11 * 1e12
print iu_pa

* edge_errors, first_edge_ms and idd_na are counted by bin/clock from
* this file
let supply = -i(vdd)
wrdata clock.txt v(in) v(clk) v(vdd) supply
.endc
.end
