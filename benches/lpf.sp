flicker_lpf cut-off and DC levels at the bench's sink bias
.option gmin=1e-15

* the bias reference has the unit sink's size, so each sink carries iu
.param iu=6p
iref 0 nbias dc {iu}
xreference nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

vin in 0 dc 0.5 ac 1
xdut in fast slow nbias 0 0 flicker_lpf

.control
op
let fast_dc_v = v(fast)
let slow_dc_v = v(slow)
print fast_dc_v slow_dc_v

ac dec 50 0.01 100k
let gain_fast = db(v(fast)/v(fast)[0])
let gain_slow = db(v(slow)/v(slow)[0])
meas ac fc_fast_hz when gain_fast=-3.0103
meas ac fc_slow_hz when gain_slow=-3.0103
.endc
.end
