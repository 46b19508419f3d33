a deck whose measure reads a vector that does not exist
vsupply supply 0 dc {vdd}
rtop supply out 1k
rbottom out 0 1k
.control
op
let out_v = v(nowhere)
print out_v
.endc
.end
