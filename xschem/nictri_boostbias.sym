v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 -120 -150 -100 -150 {}
L 4 100 -150 120 -150 {}
L 4 100 -130 120 -130 {}
L 4 100 -110 120 -110 {}
L 4 100 -90 120 -90 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 -30 -200 -30 -180 {}
L 4 0 180 0 200 {}
B 5 -32.5 -202.5 -27.5 -197.5 {name=vdda dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -122.5 -152.5 -117.5 -147.5 {name=ibb dir=in}
B 5 117.5 -152.5 122.5 -147.5 {name=xp dir=out}
B 5 117.5 -132.5 122.5 -127.5 {name=zn dir=out}
B 5 117.5 -112.5 122.5 -107.5 {name=vbfp dir=out}
B 5 117.5 -92.5 122.5 -87.5 {name=vbkp dir=out}
B 5 117.5 -72.5 122.5 -67.5 {name=vbfn dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=vbkn dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=vcp dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=vcn dir=out}
T {ibb} -95 -156 0 0 0.15 0.15 {}
T {xp} 95 -156 0 1 0.15 0.15 {}
T {zn} 95 -136 0 1 0.15 0.15 {}
T {vbfp} 95 -116 0 1 0.15 0.15 {}
T {vbkp} 95 -96 0 1 0.15 0.15 {}
T {vbfn} 95 -76 0 1 0.15 0.15 {}
T {vbkn} 95 -56 0 1 0.15 0.15 {}
T {vcp} 95 -36 0 1 0.15 0.15 {}
T {vcn} 95 -16 0 1 0.15 0.15 {}
T {vdda} -26 -176 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -200 0 0 0.2 0.2 {}
