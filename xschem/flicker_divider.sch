v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate_flicker_divider.tcl. make size writes the sizes.} -300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=invert_n
L=0.5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=inverted}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=invert_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=inverted}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l8 sig_type=std_logic lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=buffer_n
L=0.5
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=buffered}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=inverted}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=buffer_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=buffered}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l16 sig_type=std_logic lab=inverted}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=master_pass_n
L=0.5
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 sig_type=std_logic lab=master_in}
C {devices/lab_pin.sym} 20 510 0 1 {name=l18 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l20 sig_type=std_logic lab=inverted}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=master_pass_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l22 sig_type=std_logic lab=master_in}
C {devices/lab_pin.sym} 20 600 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=buffered}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=master_forward_n
L=0.5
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l25 sig_type=std_logic lab=master_out}
C {devices/lab_pin.sym} 20 750 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 720 0 0 {name=l28 sig_type=std_logic lab=master_in}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=master_forward_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 870 0 1 {name=l30 sig_type=std_logic lab=master_out}
C {devices/lab_pin.sym} 20 840 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 840 0 0 {name=l32 sig_type=std_logic lab=master_in}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=master_keep_n
L=0.5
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l33 sig_type=std_logic lab=master_back}
C {devices/lab_pin.sym} 220 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l36 sig_type=std_logic lab=master_out}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=master_keep_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 220 90 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 150 0 1 {name=l38 sig_type=std_logic lab=master_back}
C {devices/lab_pin.sym} 220 120 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 120 0 0 {name=l40 sig_type=std_logic lab=master_out}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=master_hold_n
L=0.5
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
C {devices/lab_pin.sym} 220 210 0 1 {name=l41 sig_type=std_logic lab=master_in}
C {devices/lab_pin.sym} 220 270 0 1 {name=l42 sig_type=std_logic lab=master_back}
C {devices/lab_pin.sym} 220 240 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l44 sig_type=std_logic lab=buffered}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=master_hold_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 220 330 0 1 {name=l45 sig_type=std_logic lab=master_back}
C {devices/lab_pin.sym} 220 390 0 1 {name=l46 sig_type=std_logic lab=master_in}
C {devices/lab_pin.sym} 220 360 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 360 0 0 {name=l48 sig_type=std_logic lab=inverted}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=slave_pass_n
L=0.5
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
C {devices/lab_pin.sym} 220 450 0 1 {name=l49 sig_type=std_logic lab=slave_in}
C {devices/lab_pin.sym} 220 510 0 1 {name=l50 sig_type=std_logic lab=master_out}
C {devices/lab_pin.sym} 220 480 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 480 0 0 {name=l52 sig_type=std_logic lab=buffered}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=slave_pass_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l53 sig_type=std_logic lab=master_out}
C {devices/lab_pin.sym} 220 630 0 1 {name=l54 sig_type=std_logic lab=slave_in}
C {devices/lab_pin.sym} 220 600 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l56 sig_type=std_logic lab=inverted}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=slave_forward_n
L=0.5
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
C {devices/lab_pin.sym} 220 690 0 1 {name=l57 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 750 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 720 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 720 0 0 {name=l60 sig_type=std_logic lab=slave_in}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=slave_forward_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 220 810 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 870 0 1 {name=l62 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 840 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 840 0 0 {name=l64 sig_type=std_logic lab=slave_in}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=slave_keep_n
L=0.5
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l68 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=slave_keep_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 420 90 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 150 0 1 {name=l70 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 420 120 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 120 0 0 {name=l72 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=slave_hold_n
L=0.5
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
C {devices/lab_pin.sym} 420 210 0 1 {name=l73 sig_type=std_logic lab=slave_in}
C {devices/lab_pin.sym} 420 270 0 1 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 420 240 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 240 0 0 {name=l76 sig_type=std_logic lab=inverted}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=slave_hold_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 420 330 0 1 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 420 390 0 1 {name=l78 sig_type=std_logic lab=slave_in}
C {devices/lab_pin.sym} 420 360 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 360 0 0 {name=l80 sig_type=std_logic lab=buffered}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=q}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=qb}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
