second bias attempt: pfet_01v8_lvt reference core with an nfet_01v8 mirror
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.option gmin=1e-15 temp=@TEMP@
vdd vdd 0 @VDD@

* mirror
xmirror_a pdiode ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xmirror_b ngate ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xmirror_c cgate ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8

* weak-inversion pair of ratio 8, sources up at vdd and at source
xdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xpair ngate pdiode source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=8

* triode stack of 4 units and diode stack of 5
xtriode_0 source cgate t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xtriode_1 t1 cgate t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xtriode_2 t2 cgate t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xtriode_3 t3 cgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xcontrol_0 cgate cgate c1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xcontrol_1 c1 cgate c2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xcontrol_2 c2 cgate c3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xcontrol_3 c3 cgate c4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xcontrol_4 c4 cgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20

.nodeset v(ngate)=0.4 v(pdiode)=0.6 v(cgate)=0.5
.control
op
let reference_na = -i(vdd) / 3 * 1e9
let source_mv = (@VDD@ - v(source)) * 1000
print reference_na source_mv
.endc
.end
