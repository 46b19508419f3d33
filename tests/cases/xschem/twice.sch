v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=xsink W=1 L=4 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=xsink[1:0] W=1 L=4 nf=1}
