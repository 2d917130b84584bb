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
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 -30 -100 -30 -80 {}
L 4 0 80 0 100 {}
B 5 -32.5 -102.5 -27.5 -97.5 {name=vddd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=clk dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=pos dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=neg dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=dmp dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=sgp_p dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=sgp_n dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=sgp_d dir=out}
B 5 117.5 7.5 122.5 12.5 {name=sgn_p dir=out}
B 5 117.5 27.5 122.5 32.5 {name=sgn_n dir=out}
B 5 117.5 47.5 122.5 52.5 {name=sgn_d dir=out}
T {clk} -95 -56 0 0 0.2 0.2 {}
T {pos} -95 -36 0 0 0.2 0.2 {}
T {neg} -95 -16 0 0 0.2 0.2 {}
T {dmp} -95 4 0 0 0.2 0.2 {}
T {sgp_p} 95 -56 0 1 0.2 0.2 {}
T {sgp_n} 95 -36 0 1 0.2 0.2 {}
T {sgp_d} 95 -16 0 1 0.2 0.2 {}
T {sgn_p} 95 4 0 1 0.2 0.2 {}
T {sgn_n} 95 24 0 1 0.2 0.2 {}
T {sgn_d} 95 44 0 1 0.2 0.2 {}
T {vddd} -30 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 32 0 0 0.3 0.3 {hcenter=true}
T {@name} 95 -98 0 1 0.2 0.2 {}
