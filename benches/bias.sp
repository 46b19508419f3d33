flicker_bias sink current, copy ratio, saturation margins and supply current after a vdd ramp
.option gmin=1e-15

* the rail ramps from 0 V in 1 ms with the receiver output already present
vdd vdd 0 pwl(0 0 1m {vdd})
vin in 0 dc 0.5
xbias vdd 0 nbias pbias start flicker_bias
xdut in fast slow nbias start 0 flicker_lpf

* comparator tail, a pfet_01v8_lvt of five reference units, on its own supply
vtail tail_supply 0 pwl(0 0 1m {vdd})
vtail_drain tail_drain 0 dc 0.5
xtail tail_drain pbias tail_supply tail_supply sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=5

* one finger of the nbias diode, biased as the diode itself without loading it
ereference reference_drain 0 nbias 0 1
xreference reference_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

* the start-up device when off, with pgate's voltage across it
ekick kick_drain 0 xbias.pgate 0 1
xkick kick_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4

* thermal voltage at the run's temperature
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

.control
tran 20u 200m uic
let last = length(time) - 1
let vt = v(thermal)[last]

* Currents are averaged over the last 10 ms. At the last time point,
* where the step is cut to meet the end of the run, i(vin) read 4.6 %
* low at tt while every node voltage stood still.
meas tran input_a avg i(vin) from=190m to=200m
meas tran reference_a avg i(ereference) from=190m to=200m
meas tran vdd_a avg i(vdd) from=190m to=200m
meas tran tail_a avg i(vtail) from=190m to=200m
meas tran kick_a avg i(ekick) from=190m to=200m
let iu_pa = -input_a / 11 * 1e12
let reference_pa = -reference_a * 1e12
let copy_ratio = iu_pa / reference_pa
let idd_na = -vdd_a * 1e9
let tail_na = -tail_a * 1e9
let kick_leak_pa = -kick_a * 1e12

* sink drain and drop across the pseudo-resistor
let fast_v = v(fast)[last]
let slow_v = v(slow)[last]
let drain_vt = fast_v / vt
if slow_v < fast_v
  let drain_vt = slow_v / vt
end
let drop_vt = (v(in)[last] - fast_v) / vt
if slow_v > fast_v
  let drop_vt = (v(in)[last] - slow_v) / vt
end

* least drain-source voltage of the reference and mirror devices
let vdd_v = v(vdd)[last]
let margins = vector(13)
let margins[0] = vdd_v - v(xbias.ngate)[last]
let margins[1] = vdd_v - v(xbias.pgate)[last]
let margins[2] = vdd_v - v(xbias.cgate)[last]
let margins[3] = v(xbias.ngate)[last]
let margins[4] = v(xbias.pgate)[last] - v(xbias.source)[last]
let margins[5] = v(xbias.cgate)[last]
let margins[6] = vdd_v - v(xbias.ndivide)[last]
let margins[7] = v(xbias.ndivide)[last]
let margins[8] = v(xbias.pdivide)[last]
let margins[9] = vdd_v - v(xbias.pdivide)[last]
let margins[10] = vdd_v - v(nbias)[last]
let margins[11] = v(pbias)[last]
let margins[12] = vdd_v - v(pbias)[last]
let margin_vt = vecmin(margins) / vt
let source_mv = v(xbias.source)[last] * 1000

print iu_pa reference_pa copy_ratio idd_na tail_na kick_leak_pa
print fast_v slow_v drain_vt drop_vt margin_vt source_mv
.endc
.end
