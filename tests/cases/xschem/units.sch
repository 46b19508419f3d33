v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The line below is text, not a component.
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=xcap W=1 L=1}
} 0 -200 0 0 0.4 0.4 {}
N 0 0 100 0 {lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=xunit[9:0]
L=0.25
W=25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=xcap W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=xsink
L="4"
W=1
nf=1
descr="a \\"quoted\\" note with \{braces\}"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 0 0 0 {name=p1 sig_type=std_logic lab=in}
