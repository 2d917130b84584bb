v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 100 -90 120 -90 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 -30 -150 -30 -130 {}
L 4 30 -150 30 -130 {}
L 4 0 130 0 150 {}
B 5 -32.5 -152.5 -27.5 -147.5 {name=vdda dir=inout}
B 5 27.5 -152.5 32.5 -147.5 {name=vddd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=clk dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=pos dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=neg dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=dmp dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vbn dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=vbp dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=vbnc dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=vbpc dir=in}
B 5 117.5 -92.5 122.5 -87.5 {name=vdump dir=inout}
B 5 117.5 -72.5 122.5 -67.5 {name=outp dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=outn dir=out}
T {clk} -95 -96 0 0 0.2 0.2 {}
T {pos} -95 -76 0 0 0.2 0.2 {}
T {neg} -95 -56 0 0 0.2 0.2 {}
T {dmp} -95 -36 0 0 0.2 0.2 {}
T {vbn} -95 -16 0 0 0.2 0.2 {}
T {vbp} -95 4 0 0 0.2 0.2 {}
T {vbnc} -95 24 0 0 0.2 0.2 {}
T {vbpc} -95 44 0 0 0.2 0.2 {}
T {vdump} 95 -96 0 1 0.2 0.2 {}
T {outp} 95 -76 0 1 0.2 0.2 {}
T {outn} 95 -56 0 1 0.2 0.2 {}
T {vdda} -30 -126 0 0 0.2 0.2 {hcenter=true}
T {vddd} 30 -126 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 114 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 82 0 0 0.3 0.3 {hcenter=true}
T {@name} 95 -148 0 1 0.2 0.2 {}
