resistor divider that prints its figure twice, first out of its limits
vsupply supply 0 dc {vdd}
rtop supply out 1k
rbottom out 0 1k
.control
op
let out_v = 2 * v(out)
print out_v
let out_v = v(out)
print out_v
.endc
.end
