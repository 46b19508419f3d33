v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=xsink
L=4
W=\{wsink\}
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 0 0 0 {name=p1 sig_type=std_logic lab=in}
