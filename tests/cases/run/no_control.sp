resistor divider of the supply without a control section
vsupply supply 0 dc 1
rtop supply out 1k
rbottom out 0 1k
.op
.print op v(out)
.end
