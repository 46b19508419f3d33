v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {flicker_lpf_unit.sym} 0 -200 0 0 {name=xfast[9:0]}
C {flicker_lpf_unit.sym} 0 0 0 0 {name=xslow[0:0]}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=capacitor_fast
L=20
W=21.69
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=capacitor_slow
L=20
W=21.69
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=join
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
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -220 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l2 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 60 -20 0 1 {name=l6 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -60 20 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l9 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 170 0 1 {name=l17 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 320 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 230 0 1 {name=l20 sig_type=std_logic lab=slow}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=fast}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=slow}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=start}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
