v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=resistor
L=0.25
W=24
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=sink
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
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -90 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -200 -60 0 0 {name=p4 lab=vss}
