small divider with a load
.option gmin=1e-15

vdd vdd 0 dc {vdd}
bhalf half 0 v = {vdd / 2}
xload half 0 load w={width}

.control
op
let out_v = v(half)
let load_ua = -i(vdd) * 1e6
echo "divider \ done"
print out_v load_ua
.endc
.end
