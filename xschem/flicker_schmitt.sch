v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate_flicker_schmitt.tcl. make size writes the sizes.} -300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=pull_up_outer
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=pull_up_inner
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l8 sig_type=std_logic lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=feedback_up
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=pull_down_inner
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 360 0 0 {name=l16 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=pull_down_outer
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 20 510 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l20 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=feedback_down
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l22 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 20 600 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=out}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vss}
