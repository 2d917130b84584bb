v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
L 4 -120 -50 -100 -50 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdda dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=imn dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=vbn dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=vbp dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=ibnc dir=out}
B 5 117.5 7.5 122.5 12.5 {name=ibpc dir=out}
T {imn} -95 -56 0 0 0.2 0.2 {}
T {vbn} 95 -56 0 1 0.2 0.2 {}
T {vbp} 95 -36 0 1 0.2 0.2 {}
T {ibnc} 95 -16 0 1 0.2 0.2 {}
T {ibpc} 95 4 0 1 0.2 0.2 {}
T {vdda} 0 -86 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 74 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 42 0 0 0.3 0.3 {hcenter=true}
T {@name} 95 -108 0 1 0.2 0.2 {}
