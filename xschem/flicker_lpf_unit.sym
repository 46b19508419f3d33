v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=nbias dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {in} -35 -25 0 0 0.15 0.15 {}
T {out} 35 -25 0 1 0.15 0.15 {}
T {nbias} -35 -5 0 0 0.15 0.15 {}
T {vss} -35 15 0 0 0.15 0.15 {}
T {@symname} 0 30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -55 0 0 0.2 0.2 {hcenter=true}
