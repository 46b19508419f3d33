filter pair at power-up, bias arriving at 1 ms, start held until release
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include ../../netlist/flicker_lpf.spice
.option gmin=1e-15 temp=@TEMP@
.param release=2m

iref 0 nbias pwl(0 0 1m 0 1.01m 6p)
xreference nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
vin in 0 dc 0.5 sin(0.5 0.05 100)
vstart start 0 pwl(0 1 {release} 1 {release + 10u} 0)
xdut in fast slow nbias start 0 flicker_lpf
.ic v(fast)=0.5 v(slow)=0.5 v(nbias)=0

.control
foreach release 2m 40m
  alterparam release=$release
  reset
  tran 0.1m 200m uic
  meas tran slow_final avg v(slow) from=150m to=200m
  meas tran fast_final avg v(fast) from=150m to=200m
  meas tran slow_50ms avg v(slow) from=40m to=50m
  let slow_error_50ms_mv = 1000 * (slow_50ms - slow_final)
  let difference_mv = 1000 * (slow_final - fast_final)
  echo "slow_error_50ms_mv = $&slow_error_50ms_mv release = $release"
  echo "difference_mv = $&difference_mv release = $release"
end
.endc
.end
