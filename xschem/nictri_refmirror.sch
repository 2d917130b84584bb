v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference mirror and trim} -400 -420 0 0 0.8 0.8 {weight=bold}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
T {Reference diode} 130 -150 0 0 0.5 0.5 {weight=bold}
T {reference diode, ratio
centred for the 1 Mohm
shunt and the stack offsets} 380 -30 0 0 0.2 0.2 {layer=8}
T {Fixed branch} 730 -150 0 0 0.5 0.5 {weight=bold}
T {always-on switch matching
the trim switches} 980 -30 0 0 0.2 0.2 {layer=8}
T {92 units, 92% of the master current} 980 130 0 0 0.2 0.2 {layer=8}
T {Trim branches} 1330 -150 0 0 0.5 0.5 {weight=bold}
T {trim switch} 1580 -30 0 0 0.2 0.2 {layer=8}
T {1 unit, 1% step} 1580 130 0 0 0.2 0.2 {layer=8}
T {trim switch} 2030 -30 0 0 0.2 0.2 {layer=8}
T {2 units} 2030 130 0 0 0.2 0.2 {layer=8}
T {trim switch} 2480 -30 0 0 0.2 0.2 {layer=8}
T {4 units} 2480 130 0 0 0.2 0.2 {layer=8}
T {trim switch} 2930 -30 0 0 0.2 0.2 {layer=8}
T {8 units} 2930 130 0 0 0.2 0.2 {layer=8}
N 250 -30 250 -50 {lab=g1}
N 250 30 250 50 {lab=vss}
N 210 0 190 0 {lab=g1}
N 190 0 190 -50 {lab=g1}
N 190 -50 250 -50 {lab=g1}
N 250 0 255 0 {lab=vss}
N 255 0 255 30 {lab=vss}
N 255 30 250 30 {lab=vss}
N 850 -30 850 -50 {lab=sum}
N 850 30 850 80 {lab=mf}
N 850 80 890 80 {lab=mf}
N 810 0 790 0 {lab=vdda}
N 850 0 855 0 {lab=vss}
N 855 0 855 45 {lab=vss}
N 855 45 880 45 {lab=vss}
N 850 130 850 80 {lab=mf}
N 850 190 850 210 {lab=vss}
N 810 160 790 160 {lab=g1}
N 850 160 855 160 {lab=vss}
N 855 160 855 190 {lab=vss}
N 855 190 850 190 {lab=vss}
N 1450 -30 1450 -50 {lab=sum}
N 1450 30 1450 80 {lab=mt0}
N 1450 80 1490 80 {lab=mt0}
N 1410 0 1390 0 {lab=trim0}
N 1450 0 1455 0 {lab=vss}
N 1455 0 1455 45 {lab=vss}
N 1455 45 1480 45 {lab=vss}
N 1450 130 1450 80 {lab=mt0}
N 1450 190 1450 210 {lab=vss}
N 1410 160 1390 160 {lab=g1}
N 1450 160 1455 160 {lab=vss}
N 1455 160 1455 190 {lab=vss}
N 1455 190 1450 190 {lab=vss}
N 1900 -30 1900 -50 {lab=sum}
N 1900 30 1900 80 {lab=mt1}
N 1900 80 1940 80 {lab=mt1}
N 1860 0 1840 0 {lab=trim1}
N 1900 0 1905 0 {lab=vss}
N 1905 0 1905 45 {lab=vss}
N 1905 45 1930 45 {lab=vss}
N 1900 130 1900 80 {lab=mt1}
N 1900 190 1900 210 {lab=vss}
N 1860 160 1840 160 {lab=g1}
N 1900 160 1905 160 {lab=vss}
N 1905 160 1905 190 {lab=vss}
N 1905 190 1900 190 {lab=vss}
N 2350 -30 2350 -50 {lab=sum}
N 2350 30 2350 80 {lab=mt2}
N 2350 80 2390 80 {lab=mt2}
N 2310 0 2290 0 {lab=trim2}
N 2350 0 2355 0 {lab=vss}
N 2355 0 2355 45 {lab=vss}
N 2355 45 2380 45 {lab=vss}
N 2350 130 2350 80 {lab=mt2}
N 2350 190 2350 210 {lab=vss}
N 2310 160 2290 160 {lab=g1}
N 2350 160 2355 160 {lab=vss}
N 2355 160 2355 190 {lab=vss}
N 2355 190 2350 190 {lab=vss}
N 2800 -30 2800 -50 {lab=sum}
N 2800 30 2800 80 {lab=mt3}
N 2800 80 2840 80 {lab=mt3}
N 2760 0 2740 0 {lab=trim3}
N 2800 0 2805 0 {lab=vss}
N 2805 0 2805 45 {lab=vss}
N 2805 45 2830 45 {lab=vss}
N 2800 130 2800 80 {lab=mt3}
N 2800 190 2800 210 {lab=vss}
N 2760 160 2740 160 {lab=g1}
N 2800 160 2805 160 {lab=vss}
N 2805 160 2805 190 {lab=vss}
N 2805 190 2800 190 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 0 0 0 {name=Md
l=4u
w=30.35u
ng=62
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 160 0 0 {name=Mf
l=4u
w=46u
ng=92
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 0 0 0 {name=Sf
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 160 0 0 {name=Mt0
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 0 0 0 {name=St0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 160 0 0 {name=Mt1
l=4u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=St1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 160 0 0 {name=Mt2
l=4u
w=2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 0 0 0 {name=St2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 160 0 0 {name=Mt3
l=4u
w=4u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 0 0 0 {name=St3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -250 -140 0 0 {name=p3 lab=iref}
C {ipin.sym} -250 -100 0 0 {name=p4 lab=trim0}
C {ipin.sym} -250 -60 0 0 {name=p5 lab=trim1}
C {ipin.sym} -250 -20 0 0 {name=p6 lab=trim2}
C {ipin.sym} -250 20 0 0 {name=p7 lab=trim3}
C {opin.sym} -250 60 0 0 {name=p8 lab=imn}
C {lab_pin.sym} 250 -50 0 1 {name=l9 sig_type=std_logic lab=g1}
C {lab_pin.sym} 250 50 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 -50 0 0 {name=l11 sig_type=std_logic lab=sum}
C {lab_pin.sym} 890 80 0 1 {name=l12 sig_type=std_logic lab=mf}
C {lab_pin.sym} 790 0 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 45 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 210 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 790 160 0 0 {name=l16 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1450 -50 0 0 {name=l17 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1490 80 0 1 {name=l18 sig_type=std_logic lab=mt0}
C {lab_pin.sym} 1390 0 0 0 {name=l19 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1480 45 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 210 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 160 0 0 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1900 -50 0 0 {name=l23 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1940 80 0 1 {name=l24 sig_type=std_logic lab=mt1}
C {lab_pin.sym} 1840 0 0 0 {name=l25 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1930 45 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 210 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 160 0 0 {name=l28 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2350 -50 0 0 {name=l29 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2390 80 0 1 {name=l30 sig_type=std_logic lab=mt2}
C {lab_pin.sym} 2290 0 0 0 {name=l31 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2380 45 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2350 210 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 160 0 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2800 -50 0 0 {name=l35 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2840 80 0 1 {name=l36 sig_type=std_logic lab=mt3}
C {lab_pin.sym} 2740 0 0 0 {name=l37 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2830 45 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 210 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 160 0 0 {name=l40 sig_type=std_logic lab=g1}
T {Cascodes} 130 -450 0 0 0.5 0.5 {weight=bold}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -300 0 0 {name=Mdc
l=4u
w=30.35u
ng=62
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 -330 0 0 {name=l901 sig_type=std_logic lab=iref}
C {lab_pin.sym} 210 -300 0 0 {name=l902 sig_type=std_logic lab=iref}
C {lab_pin.sym} 250 -270 0 0 {name=l903 sig_type=std_logic lab=g1}
C {lab_pin.sym} 250 -300 0 1 {name=l904 sig_type=std_logic lab=vss}
T {cascode diode, same size as the reference diode, so every unit sees its Vds} 380 -310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 -300 0 0 {name=Mc
l=4u
w=50u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 850 -330 0 0 {name=l905 sig_type=std_logic lab=imn}
C {lab_pin.sym} 810 -300 0 0 {name=l906 sig_type=std_logic lab=iref}
C {lab_pin.sym} 850 -270 0 0 {name=l907 sig_type=std_logic lab=sum}
C {lab_pin.sym} 850 -300 0 1 {name=l908 sig_type=std_logic lab=vss}
T {shared output cascode at the units' density holds sum at the reference diode's Vds} 980 -310 0 0 0.2 0.2 {layer=8}
