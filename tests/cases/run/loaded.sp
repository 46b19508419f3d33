resistor divider of the supply with a load
vsupply supply 0 dc {vdd}
rtop supply out 1k
rbottom out 0 1k
rload out 0 {load}
.control
op
let ratio = v(out) / v(supply)
print ratio
.endc
.end
