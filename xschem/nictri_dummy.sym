v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 20 {}
L 4 100 20 -100 20 {}
L 4 -100 20 -100 -20 {}
L 4 -30 -40 -30 -20 {}
L 4 0 20 0 40 {}
B 5 -32.5 -42.5 -27.5 -37.5 {name=vdda dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {vdda} -26 -16 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -40 0 0 0.2 0.2 {}
