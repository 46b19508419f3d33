an RC low-pass under a 1 kHz sine, stepped at 1 ns for 10 ms, whose limit lets it run to the end
vin in 0 dc 0 sin(0 {amplitude} 1k)
rfilter in out 1k
cfilter out 0 1u
.control
stop after 20000000
tran 1n 10m
let time_points = length(time)
print time_points
.endc
.end
