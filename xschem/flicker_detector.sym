v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -50 -30 -70 -30 {}
L 4 50 -30 70 -30 {}
L 4 50 -10 70 -10 {}
L 4 50 10 70 10 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=in dir=inout}
B 5 67.5 -32.5 72.5 -27.5 {name=clk dir=inout}
B 5 67.5 -12.5 72.5 -7.5 {name=vdd dir=inout}
B 5 67.5 7.5 72.5 12.5 {name=vss dir=inout}
T {in} -45 -35 0 0 0.15 0.15 {}
T {clk} 45 -35 0 1 0.15 0.15 {}
T {vdd} 45 -15 0 1 0.15 0.15 {}
T {vss} 45 5 0 1 0.15 0.15 {}
T {@symname} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}
