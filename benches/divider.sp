flicker divider: toggles on the Schmitt trigger's edges, and its mean current
* With ngspice's default tolerances the latches' nodes, a few femtofarads
* on inverters of microamperes, jumped to the other state at the Schmitt
* trigger's edges and gave false double toggles that a run with 1 ns steps
* did not show. Tighter tolerances alone still let faster ramps through,
* so the step is held to 1 us as well.
.option gmin=1e-15 method=gear reltol=1e-4 vntol=1e-7 abstol=1e-16 chgtol=1e-17

* The Schmitt trigger is driven by a 100 Hz square with ramps of 10 us,
* as slow as the comparator's edges, and has a source of its own, so
* that vdd carries the divider's current alone.
vdd vdd 0 dc {vdd}
vschmitt schmitt_supply 0 dc {vdd}
vin in 0 pulse(0 {vdd} 2.5m 10u 10u 4.99m 10m)
xschmitt in square schmitt_supply 0 flicker_schmitt
xdut square clk inverse vdd 0 flicker_divider

.control
set wr_singlescale
set wr_vecnames
tran 10u 200m 0 1u

* current between two edges
meas tran quiet_a avg i(vdd) from=3m to=7m
let quiet_na = -quiet_a * 1e9
print quiet_na

* edge_errors, first_edge_ms and idd_na are counted by bin/clock from
* this file, clk being the divider's q
let supply = -i(vdd)
wrdata clock.txt v(in) v(clk) v(vdd) supply
.endc
.end
