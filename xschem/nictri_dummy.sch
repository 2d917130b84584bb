v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy strip} -400 -420 0 0 0.8 0.8 {weight=bold}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
T {Copies of one slice's source, switch and cascode devices for each end of the array.} -400 -380 0 0 0.3 0.3 {}
T {Every terminal is tied to its own rail, so the copies carry no current and leave no node floating.} -400 -350 0 0 0.3 0.3 {}
T {PMOS copies} 130 -150 0 0 0.5 0.5 {weight=bold}
T {NMOS copies} 1330 -150 0 0 0.5 0.5 {weight=bold}
T {copy of the slice's PMOS source, so the edge
sources see the same neighbours} 380 -30 0 0 0.2 0.2 {layer=8}
T {copy of a PMOS switch} 380 170 0 0 0.2 0.2 {layer=8}
T {copy of a PMOS switch} 380 370 0 0 0.2 0.2 {layer=8}
T {copy of a PMOS switch} 380 570 0 0 0.2 0.2 {layer=8}
T {copy of a PMOS cascode} 380 770 0 0 0.2 0.2 {layer=8}
T {copy of a PMOS cascode} 380 970 0 0 0.2 0.2 {layer=8}
T {copy of a PMOS cascode} 380 1170 0 0 0.2 0.2 {layer=8}
T {copy of the slice's NMOS sink, so the edge
sinks see the same neighbours} 1580 -30 0 0 0.2 0.2 {layer=8}
T {copy of an NMOS switch} 1580 170 0 0 0.2 0.2 {layer=8}
T {copy of an NMOS switch} 1580 370 0 0 0.2 0.2 {layer=8}
T {copy of an NMOS switch} 1580 570 0 0 0.2 0.2 {layer=8}
T {copy of an NMOS cascode} 1580 770 0 0 0.2 0.2 {layer=8}
T {copy of an NMOS cascode} 1580 970 0 0 0.2 0.2 {layer=8}
T {copy of an NMOS cascode} 1580 1170 0 0 0.2 0.2 {layer=8}
N 250 -30 250 -50 {lab=vdda}
N 210 0 190 0 {lab=vdda}
N 250 0 290 0 {lab=vdda}
N 250 30 250 50 {lab=vdda}
N 250 170 250 150 {lab=vdda}
N 210 200 190 200 {lab=vdda}
N 250 200 290 200 {lab=vdda}
N 250 230 250 250 {lab=vdda}
N 250 370 250 350 {lab=vdda}
N 210 400 190 400 {lab=vdda}
N 250 400 290 400 {lab=vdda}
N 250 430 250 450 {lab=vdda}
N 250 570 250 550 {lab=vdda}
N 210 600 190 600 {lab=vdda}
N 250 600 290 600 {lab=vdda}
N 250 630 250 650 {lab=vdda}
N 250 770 250 750 {lab=vdda}
N 210 800 190 800 {lab=vdda}
N 250 800 290 800 {lab=vdda}
N 250 830 250 850 {lab=vdda}
N 250 970 250 950 {lab=vdda}
N 210 1000 190 1000 {lab=vdda}
N 250 1000 290 1000 {lab=vdda}
N 250 1030 250 1050 {lab=vdda}
N 250 1170 250 1150 {lab=vdda}
N 210 1200 190 1200 {lab=vdda}
N 250 1200 290 1200 {lab=vdda}
N 250 1230 250 1250 {lab=vdda}
N 1450 -30 1450 -50 {lab=vss}
N 1410 0 1390 0 {lab=vss}
N 1450 0 1490 0 {lab=vss}
N 1450 30 1450 50 {lab=vss}
N 1450 170 1450 150 {lab=vss}
N 1410 200 1390 200 {lab=vss}
N 1450 200 1490 200 {lab=vss}
N 1450 230 1450 250 {lab=vss}
N 1450 370 1450 350 {lab=vss}
N 1410 400 1390 400 {lab=vss}
N 1450 400 1490 400 {lab=vss}
N 1450 430 1450 450 {lab=vss}
N 1450 570 1450 550 {lab=vss}
N 1410 600 1390 600 {lab=vss}
N 1450 600 1490 600 {lab=vss}
N 1450 630 1450 650 {lab=vss}
N 1450 770 1450 750 {lab=vss}
N 1410 800 1390 800 {lab=vss}
N 1450 800 1490 800 {lab=vss}
N 1450 830 1450 850 {lab=vss}
N 1450 970 1450 950 {lab=vss}
N 1410 1000 1390 1000 {lab=vss}
N 1450 1000 1490 1000 {lab=vss}
N 1450 1030 1450 1050 {lab=vss}
N 1450 1170 1450 1150 {lab=vss}
N 1410 1200 1390 1200 {lab=vss}
N 1450 1200 1490 1200 {lab=vss}
N 1450 1230 1450 1250 {lab=vss}
C {lab_pin.sym} 250 -50 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 0 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 50 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 0 0 0 {name=Mpcs
l=1.05u
w=210u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 150 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 200 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 200 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 250 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 200 0 0 {name=Mpsp
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 350 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 400 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 400 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 450 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 400 0 0 {name=Mpsn
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 550 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 600 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 600 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 650 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 600 0 0 {name=Mpsd
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 750 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 800 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 800 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 850 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 800 0 0 {name=Mpcp
l=0.5u
w=96u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 950 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 1000 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 1000 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 1050 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 1000 0 0 {name=Mpcn
l=0.5u
w=96u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 1150 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 1200 0 0 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 1200 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 1250 0 0 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 1200 0 0 {name=Mpcd
l=0.5u
w=96u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1450 -50 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 50 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 0 0 0 {name=Mncs
l=7u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 150 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 250 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 200 0 0 {name=Mnsn
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 350 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 450 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 400 0 0 {name=Mnsp
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 550 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 600 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 600 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 650 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 600 0 0 {name=Mnsd
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 750 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 800 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 800 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 850 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 800 0 0 {name=Mncn
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 950 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 1000 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 1000 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 1050 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 1000 0 0 {name=Mncp
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1450 1150 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 1200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 1200 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 1250 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 1200 0 0 {name=Mncd
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
