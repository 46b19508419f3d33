* a control section that crawls, for a deck to include
.control
tran 1n 200u
let included_points = length(time)
print included_points
.endc
