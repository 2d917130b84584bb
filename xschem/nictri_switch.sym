v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 -30 -120 -30 -100 {}
L 4 0 100 0 120 {}
B 5 -32.5 -122.5 -27.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=sgp_p dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=sgp_n dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=sgp_d dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=sgn_p dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=sgn_n dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=sgn_d dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=vbnc dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=vbpc dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=ps dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=ns dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=vdump dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=outp dir=out}
B 5 117.5 7.5 122.5 12.5 {name=outn dir=out}
T {sgp_p} -95 -76 0 0 0.2 0.2 {}
T {sgp_n} -95 -56 0 0 0.2 0.2 {}
T {sgp_d} -95 -36 0 0 0.2 0.2 {}
T {sgn_p} -95 -16 0 0 0.2 0.2 {}
T {sgn_n} -95 4 0 0 0.2 0.2 {}
T {sgn_d} -95 24 0 0 0.2 0.2 {}
T {vbnc} -95 44 0 0 0.2 0.2 {}
T {vbpc} -95 64 0 0 0.2 0.2 {}
T {ps} 95 -76 0 1 0.2 0.2 {}
T {ns} 95 -56 0 1 0.2 0.2 {}
T {vdump} 95 -36 0 1 0.2 0.2 {}
T {outp} 95 -16 0 1 0.2 0.2 {}
T {outn} 95 4 0 1 0.2 0.2 {}
T {vdda} -30 -96 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 52 0 0 0.3 0.3 {hcenter=true}
T {@name} 95 -118 0 1 0.2 0.2 {}
