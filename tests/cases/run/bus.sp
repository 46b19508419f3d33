trim code of the condition b, as a voltage
vcode code 0 dc {b}
rcode code 0 1k
.control
op
let code = v(code)
print code
.endc
.end
