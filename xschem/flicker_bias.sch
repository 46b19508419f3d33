v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate_flicker_bias.tcl. make size writes the sizes.} -300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=mirror_a
L=20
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=mirror_b
L=20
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
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l8 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=mirror_c
L=20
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 20 240 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=diode
L=20
W=2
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
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 360 0 0 {name=l16 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=pair
L=20
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 510 0 1 {name=l18 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l20 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=kick_sense
L=20
W=2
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 630 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=kick_cap
L=5
W=5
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l25 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 750 0 1 {name=l26 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 720 0 1 {name=l27 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -20 720 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=kick
L=4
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
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 870 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l32 sig_type=std_logic lab=kick}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=copy
L=20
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l34 sig_type=std_logic lab=ndivide}
C {devices/lab_pin.sym} 220 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l36 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=ndivide
L=4
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l37 sig_type=std_logic lab=ndivide}
C {devices/lab_pin.sym} 220 150 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 120 0 0 {name=l40 sig_type=std_logic lab=ndivide}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=ndivide_out
L=4
W=2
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
C {devices/lab_pin.sym} 220 210 0 1 {name=l41 sig_type=std_logic lab=pdivide}
C {devices/lab_pin.sym} 220 270 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 240 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l44 sig_type=std_logic lab=ndivide}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=pdivide
L=20
W=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 390 0 1 {name=l46 sig_type=std_logic lab=pdivide}
C {devices/lab_pin.sym} 220 360 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 360 0 0 {name=l48 sig_type=std_logic lab=pdivide}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=pdivide_out
L=20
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
C {devices/lab_pin.sym} 220 450 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 510 0 1 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 480 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 480 0 0 {name=l52 sig_type=std_logic lab=pdivide}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=nbias_diode
L=4
W=2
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l53 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 630 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=nbias_boost
L=4
W=18
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l57 sig_type=std_logic lab=boost_drain}
C {devices/lab_pin.sym} 220 750 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 720 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 720 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=boost_switch
L=4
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
C {devices/lab_pin.sym} 220 810 0 1 {name=l61 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 870 0 1 {name=l62 sig_type=std_logic lab=boost_drain}
C {devices/lab_pin.sym} 220 840 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 840 0 0 {name=l64 sig_type=std_logic lab=boost_n}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=pbias_copy
L=20
W=2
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l65 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l68 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=pbias_diode
L=20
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
C {devices/lab_pin.sym} 420 90 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 150 0 1 {name=l70 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 120 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 120 0 0 {name=l72 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=timer_source
L=20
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
C {devices/lab_pin.sym} 420 210 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 270 0 1 {name=l74 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 420 240 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 240 0 0 {name=l76 sig_type=std_logic lab=pdivide}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=timer_cap
L=20
W=16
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
C {devices/lab_pin.sym} 420 330 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 390 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 360 0 0 {name=l80 sig_type=std_logic lab=timer}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=boost_detect
L=4
W=8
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
C {devices/lab_pin.sym} 420 450 0 1 {name=l81 sig_type=std_logic lab=boost_sense}
C {devices/lab_pin.sym} 420 510 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 480 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 480 0 0 {name=l84 sig_type=std_logic lab=timer}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=boost_load
L=20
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l86 sig_type=std_logic lab=boost_sense}
C {devices/lab_pin.sym} 420 600 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l88 sig_type=std_logic lab=pdivide}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=release_detect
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
C {devices/lab_pin.sym} 420 690 0 1 {name=l89 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 420 750 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 720 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 720 0 0 {name=l92 sig_type=std_logic lab=timer}
C {sky130_fd_pr/pfet_01v8.sym} 400 840 0 0 {name=release_load
L=20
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
C {devices/lab_pin.sym} 420 810 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 870 0 1 {name=l94 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 420 840 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 840 0 0 {name=l96 sig_type=std_logic lab=pdivide}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=invert_n
L=4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l97 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l100 sig_type=std_logic lab=boost_sense}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=invert_p
L=4
W=0.42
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
C {devices/lab_pin.sym} 620 90 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 150 0 1 {name=l102 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} 620 120 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 120 0 0 {name=l104 sig_type=std_logic lab=boost_sense}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=triode_0
L=20
W=0.5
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
C {devices/lab_pin.sym} 620 210 0 1 {name=l105 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 620 270 0 1 {name=l106 sig_type=std_logic lab=triode_1}
C {devices/lab_pin.sym} 620 240 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 240 0 0 {name=l108 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=triode_1
L=20
W=0.5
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
C {devices/lab_pin.sym} 620 330 0 1 {name=l109 sig_type=std_logic lab=triode_1}
C {devices/lab_pin.sym} 620 390 0 1 {name=l110 sig_type=std_logic lab=triode_2}
C {devices/lab_pin.sym} 620 360 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 360 0 0 {name=l112 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=triode_2
L=20
W=0.5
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
C {devices/lab_pin.sym} 620 450 0 1 {name=l113 sig_type=std_logic lab=triode_2}
C {devices/lab_pin.sym} 620 510 0 1 {name=l114 sig_type=std_logic lab=triode_3}
C {devices/lab_pin.sym} 620 480 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 480 0 0 {name=l116 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=triode_3
L=20
W=0.5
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
C {devices/lab_pin.sym} 620 570 0 1 {name=l117 sig_type=std_logic lab=triode_3}
C {devices/lab_pin.sym} 620 630 0 1 {name=l118 sig_type=std_logic lab=triode_4}
C {devices/lab_pin.sym} 620 600 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l120 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=triode_4
L=20
W=0.5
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
C {devices/lab_pin.sym} 620 690 0 1 {name=l121 sig_type=std_logic lab=triode_4}
C {devices/lab_pin.sym} 620 750 0 1 {name=l122 sig_type=std_logic lab=triode_5}
C {devices/lab_pin.sym} 620 720 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 720 0 0 {name=l124 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 600 840 0 0 {name=triode_5
L=20
W=0.5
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
C {devices/lab_pin.sym} 620 810 0 1 {name=l125 sig_type=std_logic lab=triode_5}
C {devices/lab_pin.sym} 620 870 0 1 {name=l126 sig_type=std_logic lab=triode_6}
C {devices/lab_pin.sym} 620 840 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 840 0 0 {name=l128 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=triode_6
L=20
W=0.5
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l129 sig_type=std_logic lab=triode_6}
C {devices/lab_pin.sym} 820 30 0 1 {name=l130 sig_type=std_logic lab=triode_7}
C {devices/lab_pin.sym} 820 0 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l132 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=triode_7
L=20
W=0.5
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
C {devices/lab_pin.sym} 820 90 0 1 {name=l133 sig_type=std_logic lab=triode_7}
C {devices/lab_pin.sym} 820 150 0 1 {name=l134 sig_type=std_logic lab=triode_8}
C {devices/lab_pin.sym} 820 120 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 120 0 0 {name=l136 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=triode_8
L=20
W=0.5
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
C {devices/lab_pin.sym} 820 210 0 1 {name=l137 sig_type=std_logic lab=triode_8}
C {devices/lab_pin.sym} 820 270 0 1 {name=l138 sig_type=std_logic lab=triode_9}
C {devices/lab_pin.sym} 820 240 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 240 0 0 {name=l140 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=triode_9
L=20
W=0.5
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
C {devices/lab_pin.sym} 820 330 0 1 {name=l141 sig_type=std_logic lab=triode_9}
C {devices/lab_pin.sym} 820 390 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 360 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 360 0 0 {name=l144 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=control_0
L=20
W=0.5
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
C {devices/lab_pin.sym} 820 450 0 1 {name=l145 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 820 510 0 1 {name=l146 sig_type=std_logic lab=control_1}
C {devices/lab_pin.sym} 820 480 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 480 0 0 {name=l148 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=control_1
L=20
W=0.5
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
C {devices/lab_pin.sym} 820 570 0 1 {name=l149 sig_type=std_logic lab=control_1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l150 sig_type=std_logic lab=control_2}
C {devices/lab_pin.sym} 820 600 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l152 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=control_2
L=20
W=0.5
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
C {devices/lab_pin.sym} 820 690 0 1 {name=l153 sig_type=std_logic lab=control_2}
C {devices/lab_pin.sym} 820 750 0 1 {name=l154 sig_type=std_logic lab=control_3}
C {devices/lab_pin.sym} 820 720 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 720 0 0 {name=l156 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=control_3
L=20
W=0.5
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
C {devices/lab_pin.sym} 820 810 0 1 {name=l157 sig_type=std_logic lab=control_3}
C {devices/lab_pin.sym} 820 870 0 1 {name=l158 sig_type=std_logic lab=control_4}
C {devices/lab_pin.sym} 820 840 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 840 0 0 {name=l160 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=control_4
L=20
W=0.5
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l161 sig_type=std_logic lab=control_4}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l162 sig_type=std_logic lab=control_5}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l164 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=control_5
L=20
W=0.5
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
C {devices/lab_pin.sym} 1020 90 0 1 {name=l165 sig_type=std_logic lab=control_5}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l166 sig_type=std_logic lab=control_6}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 120 0 0 {name=l168 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=control_6
L=20
W=0.5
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
C {devices/lab_pin.sym} 1020 210 0 1 {name=l169 sig_type=std_logic lab=control_6}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l170 sig_type=std_logic lab=control_7}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 240 0 0 {name=l172 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=control_7
L=20
W=0.5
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
C {devices/lab_pin.sym} 1020 330 0 1 {name=l173 sig_type=std_logic lab=control_7}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l174 sig_type=std_logic lab=control_8}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 360 0 0 {name=l176 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=control_8
L=20
W=0.5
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
C {devices/lab_pin.sym} 1020 450 0 1 {name=l177 sig_type=std_logic lab=control_8}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l178 sig_type=std_logic lab=control_9}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 480 0 0 {name=l180 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=control_9
L=20
W=0.5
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
C {devices/lab_pin.sym} 1020 570 0 1 {name=l181 sig_type=std_logic lab=control_9}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l182 sig_type=std_logic lab=control_10}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l184 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=control_10
L=20
W=0.5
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
C {devices/lab_pin.sym} 1020 690 0 1 {name=l185 sig_type=std_logic lab=control_10}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l186 sig_type=std_logic lab=control_11}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 720 0 0 {name=l188 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=control_11
L=20
W=0.5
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
C {devices/lab_pin.sym} 1020 810 0 1 {name=l189 sig_type=std_logic lab=control_11}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l190 sig_type=std_logic lab=control_12}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 840 0 0 {name=l192 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=control_12
L=20
W=0.5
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l193 sig_type=std_logic lab=control_12}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l194 sig_type=std_logic lab=control_13}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l196 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=control_13
L=20
W=0.5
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
C {devices/lab_pin.sym} 1220 90 0 1 {name=l197 sig_type=std_logic lab=control_13}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l198 sig_type=std_logic lab=control_14}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l200 sig_type=std_logic lab=cgate}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=control_14
L=20
W=0.5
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
C {devices/lab_pin.sym} 1220 210 0 1 {name=l201 sig_type=std_logic lab=control_14}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l204 sig_type=std_logic lab=cgate}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=pbias}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=start}
