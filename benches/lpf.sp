flicker_lpf cut-off and DC levels on the nbias of flicker_bias
.option gmin=1e-15

vdd vdd 0 dc {vdd}
vin in 0 dc 0.5 ac 1
xbias vdd 0 nbias pbias start flicker_bias
xdut in fast slow nbias start 0 flicker_lpf

* comparator tail, a pfet_01v8_lvt of five reference units
vtail_drain tail_drain 0 dc 0.5
xtail tail_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=5

* The reference also has a state with no current, which its start-up
* leaves at power-up but an operating point from zero can find.
.nodeset v(xbias.pgate)=0.5 v(xbias.ngate)=0.45

.control
op
let fast_dc_v = v(fast)
let slow_dc_v = v(slow)
let offset_mv = (v(slow) - v(fast)) * 1000
let iu_pa = -i(vin) / 11 * 1e12
print fast_dc_v slow_dc_v offset_mv iu_pa

ac dec 50 0.01 100k
let gain_fast = db(v(fast)/v(fast)[0])
let gain_slow = db(v(slow)/v(slow)[0])
meas ac fc_fast_hz when gain_fast=-3.0103
meas ac fc_slow_hz when gain_slow=-3.0103
.endc
.end
