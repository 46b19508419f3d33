an RC low-pass under a 1 kHz sine, stepped at 1 ns for 10 ms under a limit of its own
vin in 0 dc 0 sin(0 1 1k)
rfilter in out 1k
cfilter out 0 1u
.control
stop after 500
tran 1n 10m
let time_points = length(time)
print time_points
.endc
.end
