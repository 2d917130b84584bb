v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy strip} -400 -420 0 0 0.8 0.8 {weight=bold}
T {Copies of one slice's source and switch devices for each end of the array.} -400 -380 0 0 0.3 0.3 {}
T {Every terminal is tied to its own rail, so the copies carry no current and leave no node floating.} -400 -350 0 0 0.3 0.3 {}
T {PMOS copies} 130 -90 0 0 0.5 0.5 {weight=bold}
T {copy of the source} 380 -10 0 0 0.2 0.2 {layer=8}
T {copy of a switch} 380 150 0 0 0.2 0.2 {layer=8}
T {copy of a switch} 380 310 0 0 0.2 0.2 {layer=8}
T {copy of a switch} 380 470 0 0 0.2 0.2 {layer=8}
T {copy of a switch} 380 630 0 0 0.2 0.2 {layer=8}
T {NMOS copies} 1030 -90 0 0 0.5 0.5 {weight=bold}
T {copy of the sink} 1280 -10 0 0 0.2 0.2 {layer=8}
T {copy of a switch} 1280 150 0 0 0.2 0.2 {layer=8}
T {copy of a switch} 1280 310 0 0 0.2 0.2 {layer=8}
T {copy of a switch} 1280 470 0 0 0.2 0.2 {layer=8}
T {copy of a switch} 1280 630 0 0 0.2 0.2 {layer=8}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
N 250 -10 250 -30 {lab=vdda}
N 210 20 190 20 {lab=vdda}
N 250 20 290 20 {lab=vdda}
N 250 50 250 70 {lab=vdda}
N 250 150 250 130 {lab=vdda}
N 210 180 190 180 {lab=vdda}
N 250 180 290 180 {lab=vdda}
N 250 210 250 230 {lab=vdda}
N 250 310 250 290 {lab=vdda}
N 210 340 190 340 {lab=vdda}
N 250 340 290 340 {lab=vdda}
N 250 370 250 390 {lab=vdda}
N 250 470 250 450 {lab=vdda}
N 210 500 190 500 {lab=vdda}
N 250 500 290 500 {lab=vdda}
N 250 530 250 550 {lab=vdda}
N 250 630 250 610 {lab=vdda}
N 210 660 190 660 {lab=vdda}
N 250 660 290 660 {lab=vdda}
N 250 690 250 710 {lab=vdda}
N 1150 -10 1150 -30 {lab=vss}
N 1110 20 1090 20 {lab=vss}
N 1150 20 1190 20 {lab=vss}
N 1150 50 1150 70 {lab=vss}
N 1150 150 1150 130 {lab=vss}
N 1110 180 1090 180 {lab=vss}
N 1150 180 1190 180 {lab=vss}
N 1150 210 1150 230 {lab=vss}
N 1150 310 1150 290 {lab=vss}
N 1110 340 1090 340 {lab=vss}
N 1150 340 1190 340 {lab=vss}
N 1150 370 1150 390 {lab=vss}
N 1150 470 1150 450 {lab=vss}
N 1110 500 1090 500 {lab=vss}
N 1150 500 1190 500 {lab=vss}
N 1150 530 1150 550 {lab=vss}
N 1150 630 1150 610 {lab=vss}
N 1110 660 1090 660 {lab=vss}
N 1150 660 1190 660 {lab=vss}
N 1150 690 1150 710 {lab=vss}
C {lab_pin.sym} 250 -30 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 20 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 20 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 70 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 20 0 0 {name=Mpcs
l=2u
w=960u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 130 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 180 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 180 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 230 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 180 0 0 {name=Mpsp
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 290 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 340 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 340 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 390 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 340 0 0 {name=Mpsn
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 450 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 500 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 500 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 550 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 500 0 0 {name=Mpsd
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 610 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 660 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 290 660 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 710 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 660 0 0 {name=Mpsz
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1150 -30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 20 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 20 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 70 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 20 0 0 {name=Mncs
l=8u
w=300u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1150 130 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 180 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 230 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 180 0 0 {name=Mnsn
l=0.2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1150 290 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 340 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 340 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 390 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 340 0 0 {name=Mnsp
l=0.2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1150 450 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 500 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 500 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 550 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 500 0 0 {name=Mnsd
l=0.2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1150 610 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 660 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 660 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 710 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 660 0 0 {name=Mnsz
l=0.2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
