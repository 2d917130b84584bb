v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -50 -100 -50 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 -30 -100 -30 -80 {}
L 4 0 80 0 100 {}
B 5 -32.5 -102.5 -27.5 -97.5 {name=vdda dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=imn dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=vbn dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=vbp dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=ibb dir=out}
T {imn} -95 -56 0 0 0.15 0.15 {}
T {vbn} 95 -56 0 1 0.15 0.15 {}
T {vbp} 95 -36 0 1 0.15 0.15 {}
T {ibb} 95 -16 0 1 0.15 0.15 {}
T {vdda} -26 -76 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
