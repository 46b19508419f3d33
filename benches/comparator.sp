flicker_comparator trip points, offset, delay at 5 mV overdrive and current, on the real bias and filters
.option gmin=1e-15 method=gear

* The filters hold the inputs at their level for the corner. shift adds a
* triangle of 20 mV to fast, rising for 40 ms and falling for 40 ms, and
* afterwards the steps of the delay runs.
.param rise_step=0.02 fall_step=-0.02
vdd vdd 0 dc {vdd}
vcomparator comparator_supply 0 dc {vdd}
vschmitt schmitt_supply 0 dc {vdd}
vin in 0 dc 0.5
xbias vdd 0 nbias pbias start flicker_bias
xfilters in fast slow nbias start 0 flicker_lpf
vshift inp fast pwl(0 -0.02 40m 0.02 80m -0.02 90m -0.02 90.001m {rise_step} 100m {rise_step} 100.001m {fall_step})
xdut inp slow out pbias comparator_supply 0 flicker_comparator
xload out schmitt_out schmitt_supply 0 flicker_schmitt

* The reference also has a state with no current, which its start-up
* leaves at power-up but an operating point from zero can find.
.nodeset v(xbias.pgate)=0.5 v(xbias.ngate)=0.45

.control
tran 10u 80m
let level = v(out) - 0.5 * v(comparator_supply)
let shift_mv = (v(inp) - v(fast)) * 1000
let difference_mv = (v(inp) - v(slow)) * 1000
meas tran rise_s when level=0 rise=1
meas tran fall_s when level=0 fall=1
meas tran rise_mv find shift_mv at=rise_s
meas tran fall_mv find shift_mv at=fall_s
meas tran own_rise_mv find difference_mv at=rise_s
meas tran own_fall_mv find difference_mv at=fall_s

* current in each state, read 5 ms before each turn of the triangle
meas tran high_a avg i(vcomparator) from=34m to=35m
meas tran low_a avg i(vcomparator) from=74m to=75m
* The hysteresis is read at the comparator's own inputs, since the ramp's
* current into the input gate moves fast by about 0.2 mV. The offset is
* read on the shift, so that it holds the filters' offset as well, and
* that error cancels between the two ramps.
let hysteresis_mv = own_rise_mv - own_fall_mv
let offset_mv = (rise_mv + fall_mv) / 2
let comparator_offset_mv = (own_rise_mv + own_fall_mv) / 2
let high_na = -high_a * 1e9
let low_na = -low_a * 1e9
let current_na = high_na
if low_na > high_na
  let current_na = low_na
end
print hysteresis_mv offset_mv comparator_offset_mv high_na low_na current_na

* delays: 5 mV past each trip point, from 20 mV on the other side
let rise_step = (rise_mv + 5) / 1000
let fall_step = (fall_mv - 5) / 1000
alterparam rise_step = $&rise_step
alterparam fall_step = $&fall_step
reset
tran 1u 110m 85m
let level = v(out) - 0.5 * v(comparator_supply)
meas tran rise_delay_s when level=0 rise=1 from=90m
meas tran fall_delay_s when level=0 fall=1 from=100m
let rise_delay_us = (rise_delay_s - 90.001m) * 1e6
let fall_delay_us = (fall_delay_s - 100.001m) * 1e6
let delay_us = rise_delay_us
if fall_delay_us > rise_delay_us
  let delay_us = fall_delay_us
end
print rise_delay_us fall_delay_us delay_us
.endc
.end
