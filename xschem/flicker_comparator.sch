v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate_flicker_comparator.tcl. make size writes the sizes.} -300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=tail
L=20
W=10
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=input_plus
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 120 0 0 {name=l8 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=input_minus
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 240 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=inm}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=diode_left
L=3
W=10
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 360 0 0 {name=l16 sig_type=std_logic lab=left}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=diode_right
L=3
W=10
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 510 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l20 sig_type=std_logic lab=right}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=cross_left
L=3
W=11
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 630 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=right}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=cross_right
L=3
W=11
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l25 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 750 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 720 0 0 {name=l28 sig_type=std_logic lab=left}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=sense_left
L=3
W=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 870 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l32 sig_type=std_logic lab=left}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=sense_right
L=3
W=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l33 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l36 sig_type=std_logic lab=right}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=mirror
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 150 0 1 {name=l38 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 120 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 120 0 0 {name=l40 sig_type=std_logic lab=mirror}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=mirror_out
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 270 0 1 {name=l42 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 240 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 240 0 0 {name=l44 sig_type=std_logic lab=mirror}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=inm}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=pbias}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p6 lab=vss}
