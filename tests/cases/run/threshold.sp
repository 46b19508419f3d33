threshold of one nfet_01v8
vgate gate 0 dc 0.6
vdrain drain 0 dc 0.5
xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.control
op
let vth_v = @m.xdevice.msky130_fd_pr__nfet_01v8[vth]
print vth_v
.endc
.end
