first bias attempt: nfet_01v8 reference core in moderate inversion with a pfet_01v8_lvt mirror
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.option gmin=1e-15 temp=@TEMP@
vdd vdd 0 @VDD@

* mirror
xmirror_a ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
xmirror_b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
xmirror_c cgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8

* weak-inversion pair of ratio 8
xdiode ngate ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xpair pgate ngate source 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8

* triode stack of 4 units and diode stack of 5
xtriode_0 source cgate t1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xtriode_1 t1 cgate t2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xtriode_2 t2 cgate t3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xtriode_3 t3 cgate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xcontrol_0 cgate cgate c1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xcontrol_1 c1 cgate c2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xcontrol_2 c2 cgate c3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xcontrol_3 c3 cgate c4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
xcontrol_4 c4 cgate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20

.nodeset v(pgate)=0.5 v(ngate)=0.3 v(cgate)=0.4
.control
op
let reference_na = -i(vdd) / 3 * 1e9
let source_mv = v(source) * 1000
print reference_na source_mv
.endc
.end
