v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Global bias} -400 -420 0 0 0.8 0.8 {weight=bold}
T {Replicas of the slice's source and sink at half size carry the master current, so vbp and vbn} -400 -380 0 0 0.3 0.3 {}
T {copy it into every slice, and one mirror sends the booster bias current to both ends of the array.} -400 -350 0 0 0.3 0.3 {}
T {Source replica} 130 -90 0 0 0.5 0.5 {weight=bold}
T {half of a slice's source, 37.5 uA} 380 -10 0 0 0.2 0.2 {layer=8}
T {filters vbp with Cp} 380 150 0 0 0.2 0.2 {layer=8}
T {holds vbp to vdda} 380 310 0 0 0.2 0.2 {layer=8}
T {Sink replica} 130 560 0 0 0.5 0.5 {weight=bold}
T {copies the master current into the sink replica} 380 640 0 0 0.2 0.2 {layer=8}
T {half of a slice's sink} 380 800 0 0 0.2 0.2 {layer=8}
T {holds vbn to ground} 380 960 0 0 0.2 0.2 {layer=8}
T {Booster bias current} 130 1210 0 0 0.5 0.5 {weight=bold}
T {20 uA with its drain near 0.35 V, shared by the two booster bias slices} 380 1290 0 0 0.2 0.2 {layer=8}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
N 250 -10 250 -30 {lab=vdda}
N 210 20 190 20 {lab=imn}
N 250 20 290 20 {lab=vdda}
N 250 50 250 70 {lab=imn}
N 230 150 230 130 {lab=imn}
N 230 210 230 230 {lab=vbp}
N 230 310 230 290 {lab=vdda}
N 230 370 230 390 {lab=vbp}
N 250 640 250 620 {lab=vdda}
N 210 670 190 670 {lab=imn}
N 250 670 290 670 {lab=vdda}
N 250 700 250 720 {lab=vbn}
N 250 800 250 780 {lab=vbn}
N 210 830 190 830 {lab=vbn}
N 250 830 290 830 {lab=vss}
N 250 860 250 880 {lab=vss}
N 230 960 230 940 {lab=vbn}
N 230 1020 230 1040 {lab=vss}
N 250 1290 250 1270 {lab=vdda}
N 210 1320 190 1320 {lab=imn}
N 250 1320 290 1320 {lab=vdda}
N 250 1350 250 1370 {lab=ibb}
C {lab_pin.sym} 250 -30 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 20 0 0 {name=l2 sig_type=std_logic lab=imn}
C {lab_pin.sym} 290 20 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 70 0 0 {name=l4 sig_type=std_logic lab=imn}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 20 0 0 {name=Mpd
l=2u
w=480u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 230 130 0 0 {name=l5 sig_type=std_logic lab=imn}
C {lab_pin.sym} 230 230 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 230 180 0 0 {name=Rp
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 230 290 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 230 390 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 230 340 0 0 {name=Cp
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 620 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 670 0 0 {name=l10 sig_type=std_logic lab=imn}
C {lab_pin.sym} 290 670 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 720 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 670 0 0 {name=Mpm
l=2u
w=480u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 780 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 190 830 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 290 830 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 880 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 830 0 0 {name=Mnd
l=8u
w=150u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 230 940 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 230 1040 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 230 990 0 0 {name=Cn
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 1270 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 1320 0 0 {name=l20 sig_type=std_logic lab=imn}
C {lab_pin.sym} 290 1320 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 1370 0 0 {name=l22 sig_type=std_logic lab=ibb}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 1320 0 0 {name=Mpb
l=2u
w=196u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -250 -140 0 0 {name=p3 lab=imn}
C {opin.sym} -250 -100 0 0 {name=p4 lab=vbn}
C {opin.sym} -250 -60 0 0 {name=p5 lab=vbp}
C {opin.sym} -250 -20 0 0 {name=p6 lab=ibb}
