v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -300 100 -300 {}
L 4 100 -300 100 300 {}
L 4 100 300 -100 300 {}
L 4 -100 300 -100 -300 {}
L 4 -120 -270 -100 -270 {}
L 4 -120 -250 -100 -250 {}
L 4 -120 -230 -100 -230 {}
L 4 -120 -210 -100 -210 {}
L 4 -120 -190 -100 -190 {}
L 4 -120 -170 -100 -170 {}
L 4 -120 -150 -100 -150 {}
L 4 -120 -130 -100 -130 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 100 -270 120 -270 {}
L 4 100 -250 120 -250 {}
L 4 100 -230 120 -230 {}
L 4 -30 -320 -30 -300 {}
L 4 30 -320 30 -300 {}
L 4 0 300 0 320 {}
B 5 -32.5 -322.5 -27.5 -317.5 {name=vdda dir=inout}
B 5 27.5 -322.5 32.5 -317.5 {name=vddd dir=inout}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
B 5 -122.5 -272.5 -117.5 -267.5 {name=clk dir=in}
B 5 -122.5 -252.5 -117.5 -247.5 {name=pos dir=in}
B 5 -122.5 -232.5 -117.5 -227.5 {name=neg dir=in}
B 5 -122.5 -212.5 -117.5 -207.5 {name=dmp dir=in}
B 5 -122.5 -192.5 -117.5 -187.5 {name=vbn dir=in}
B 5 -122.5 -172.5 -117.5 -167.5 {name=vbp dir=in}
B 5 -122.5 -152.5 -117.5 -147.5 {name=xp dir=in}
B 5 -122.5 -132.5 -117.5 -127.5 {name=zn dir=in}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vbfp dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vbkp dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vbfn dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbkn dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vcp dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vcn dir=in}
B 5 117.5 -272.5 122.5 -267.5 {name=vdump dir=inout}
B 5 117.5 -252.5 122.5 -247.5 {name=outp dir=out}
B 5 117.5 -232.5 122.5 -227.5 {name=outn dir=out}
T {clk} -95 -276 0 0 0.15 0.15 {}
T {pos} -95 -256 0 0 0.15 0.15 {}
T {neg} -95 -236 0 0 0.15 0.15 {}
T {dmp} -95 -216 0 0 0.15 0.15 {}
T {vbn} -95 -196 0 0 0.15 0.15 {}
T {vbp} -95 -176 0 0 0.15 0.15 {}
T {xp} -95 -156 0 0 0.15 0.15 {}
T {zn} -95 -136 0 0 0.15 0.15 {}
T {vbfp} -95 -116 0 0 0.15 0.15 {}
T {vbkp} -95 -96 0 0 0.15 0.15 {}
T {vbfn} -95 -76 0 0 0.15 0.15 {}
T {vbkn} -95 -56 0 0 0.15 0.15 {}
T {vcp} -95 -36 0 0 0.15 0.15 {}
T {vcn} -95 -16 0 0 0.15 0.15 {}
T {vdump} 95 -276 0 1 0.15 0.15 {}
T {outp} 95 -256 0 1 0.15 0.15 {}
T {outn} 95 -236 0 1 0.15 0.15 {}
T {vdda} -26 -296 0 0 0.15 0.15 {}
T {vddd} 34 -296 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -320 0 0 0.2 0.2 {}
