v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 50 -60 50 60 {}
L 4 50 60 -50 60 {}
L 4 -50 60 -50 -60 {}
L 4 -50 -40 -70 -40 {}
L 4 50 -40 70 -40 {}
L 4 50 -20 70 -20 {}
L 4 50 0 70 0 {}
L 4 50 20 70 20 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=clk dir=inout}
B 5 67.5 -42.5 72.5 -37.5 {name=q dir=inout}
B 5 67.5 -22.5 72.5 -17.5 {name=qb dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=vdd dir=inout}
B 5 67.5 17.5 72.5 22.5 {name=vss dir=inout}
T {clk} -45 -45 0 0 0.15 0.15 {}
T {q} 45 -45 0 1 0.15 0.15 {}
T {qb} 45 -25 0 1 0.15 0.15 {}
T {vdd} 45 -5 0 1 0.15 0.15 {}
T {vss} 45 15 0 1 0.15 0.15 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
