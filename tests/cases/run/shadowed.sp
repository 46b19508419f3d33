resistor divider whose bench gives vdd a default of its own
.param vdd=1.0
vsupply supply 0 dc {vdd}
rtop supply out 1k
rbottom out 0 1k
.control
op
let out_v = v(out)
print out_v
.endc
.end
