resistor divider with a condition in words
vsupply supply 0 dc {vdd}
rtop supply out {mode}
rbottom out 0 1k
.control
op
let out_v = v(out)
print out_v
.endc
.end
