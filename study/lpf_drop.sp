drop across a pseudo-resistor of 6 um2 fed by an ideal sink, over length and current
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.option gmin=1e-15 temp=@TEMP@
.param length=0.25 width=24 current=6p
vin in 0 dc 0.5
xresistor out out in in sky130_fd_pr__pfet_01v8 w={width} l={length}
isink out 0 dc {current}
.control
foreach length 0.18 0.2 0.22 0.25 0.3
  foreach current 3p 6p 12p 144p
    alterparam length=$length
    let width = 6 / $length
    alterparam width=$&width
    alterparam current=$current
    reset
    op
    let out_v = v(out)
    echo "out_v = $&out_v length = $length current = $current"
  end
end
.endc
.end
