* written by make netlist from xschem/flicker_bias.sch, with its paths cut, as the input of tests/bias.test
.subckt flicker_bias vdd vss nbias pbias start
*.PININFO vdd:B vss:B nbias:B pbias:B start:B
Xmirror_a ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 m=1
Xmirror_b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 m=1
Xmirror_c cgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 m=1
Xdiode ngate ngate vss vss sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 m=1
Xpair pgate ngate source vss sky130_fd_pr__nfet_01v8 L=20 W=16 nf=8 m=1
Xkick_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 m=1
Xkick_cap kick vdd kick kick sky130_fd_pr__pfet_01v8 L=5 W=5 nf=1 m=1
Xkick pgate kick vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 m=1
Xcopy ndivide pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 m=1
Xndivide ndivide ndivide vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8 m=1
Xndivide_out pdivide ndivide vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
Xpdivide pdivide pdivide vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=8 m=1
Xpdivide_out nbias pdivide vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 m=1
Xnbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
Xnbias_boost boost_drain nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=18 nf=9 m=1
Xboost_switch nbias boost_n boost_drain vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 m=1
Xpbias_copy pbias ngate vss vss sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 m=1
Xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 m=1
Xtimer_source timer pdivide vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 m=1
Xtimer_cap vss timer vss vss sky130_fd_pr__pfet_01v8 L=20 W=12 nf=1 m=1
Xboost_detect boost_sense timer vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 m=1
Xboost_load boost_sense pdivide vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 m=1
Xrelease_detect start timer vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 m=1
Xrelease_load start pdivide vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=1 nf=1 m=1
Xinvert_n boost_n boost_sense vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 m=1
Xinvert_p boost_n boost_sense vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 m=1
Xtriode_0 source cgate triode_1 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_1 triode_1 cgate triode_2 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_2 triode_2 cgate triode_3 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_3 triode_3 cgate triode_4 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_4 triode_4 cgate triode_5 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_5 triode_5 cgate triode_6 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_6 triode_6 cgate triode_7 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_7 triode_7 cgate triode_8 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_8 triode_8 cgate triode_9 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xtriode_9 triode_9 cgate vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_0 cgate cgate control_1 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_1 control_1 cgate control_2 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_2 control_2 cgate control_3 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_3 control_3 cgate control_4 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_4 control_4 cgate control_5 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_5 control_5 cgate control_6 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_6 control_6 cgate control_7 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_7 control_7 cgate control_8 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_8 control_8 cgate control_9 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_9 control_9 cgate control_10 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_10 control_10 cgate control_11 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_11 control_11 cgate control_12 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_12 control_12 cgate control_13 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_13 control_13 cgate control_14 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
Xcontrol_14 control_14 cgate vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
.ends
