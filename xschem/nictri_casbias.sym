v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdda dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ibnc dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ibpc dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=vbnc dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=vbpc dir=out}
T {ibnc} -95 -36 0 0 0.2 0.2 {}
T {ibpc} -95 -16 0 0 0.2 0.2 {}
T {vbnc} 95 -36 0 1 0.2 0.2 {}
T {vbpc} 95 -16 0 1 0.2 0.2 {}
T {vdda} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 54 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 22 0 0 0.3 0.3 {hcenter=true}
T {@name} 95 -88 0 1 0.2 0.2 {}
