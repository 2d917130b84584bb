v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode bias} -400 -420 0 0 0.8 0.8 {weight=bold}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
T {NMOS cascode bias} 130 -150 0 0 0.5 0.5 {weight=bold}
T {replica of a slice cascode at
100 uA, stacked on the sink replica} 380 -30 0 0 0.2 0.2 {layer=8}
T {one square, keeps the
diode close to the rail} 830 -30 0 0 0.2 0.2 {layer=8}
T {3.8 pF holds vbnc against
switching kicks} 830 130 0 0 0.2 0.2 {layer=8}
T {PMOS cascode bias} 1180 -150 0 0 0.5 0.5 {weight=bold}
T {diode sets vbpc 0.71 V below vdda
at 100 uA, so the source gives margin
to the cascode at 1.08 V} 1430 -30 0 0 0.2 0.2 {layer=8}
T {one square, keeps the
diode close to the rail} 1880 -30 0 0 0.2 0.2 {layer=8}
T {3.8 pF holds vbpc to vdda
against switching kicks} 2330 -30 0 0 0.2 0.2 {layer=8}
N 250 -30 250 -50 {lab=ibnc}
N 250 30 250 50 {lab=nb}
N 210 0 190 0 {lab=ibnc}
N 190 0 190 -50 {lab=ibnc}
N 190 -50 250 -50 {lab=ibnc}
N 700 -30 700 -50 {lab=ibnc}
N 700 30 700 80 {lab=vbnc}
N 700 80 740 80 {lab=vbnc}
N 700 130 700 80 {lab=vbnc}
N 700 190 700 210 {lab=vss}
N 1300 -30 1300 -50 {lab=vdda}
N 1300 30 1300 50 {lab=ibpc}
N 1260 0 1240 0 {lab=ibpc}
N 1240 0 1240 50 {lab=ibpc}
N 1240 50 1300 50 {lab=ibpc}
N 1300 0 1305 0 {lab=vdda}
N 1305 0 1305 -30 {lab=vdda}
N 1305 -30 1300 -30 {lab=vdda}
N 1750 -30 1750 -50 {lab=ibpc}
N 1750 30 1750 50 {lab=vbpc}
N 2200 -30 2200 -50 {lab=vdda}
N 2200 30 2200 50 {lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 0 0 0 {name=Mbn
l=1u
w=53u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=Rbn
w=2u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 700 160 0 0 {name=Cbn
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=Mbp
l=2u
w=44u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1750 0 0 0 {name=Rbp
w=2u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Cbp
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -250 -140 0 0 {name=p3 lab=ibnc}
C {ipin.sym} -250 -100 0 0 {name=p4 lab=ibpc}
C {opin.sym} -250 -60 0 0 {name=p5 lab=vbnc}
C {opin.sym} -250 -20 0 0 {name=p6 lab=vbpc}
C {lab_pin.sym} 250 -50 0 1 {name=l7 sig_type=std_logic lab=ibnc}
C {lab_pin.sym} 250 50 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 -50 0 0 {name=l9 sig_type=std_logic lab=ibnc}
C {lab_pin.sym} 740 80 0 1 {name=l10 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 700 210 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -50 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1300 50 0 1 {name=l13 sig_type=std_logic lab=ibpc}
C {lab_pin.sym} 1750 -50 0 0 {name=l14 sig_type=std_logic lab=ibpc}
C {lab_pin.sym} 1750 50 0 0 {name=l15 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2200 -50 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2200 50 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 250 0 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 300 0 0 {name=Mbna
l=7u
w=264u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 270 0 0 {name=l901 sig_type=std_logic lab=nb}
C {lab_pin.sym} 210 300 0 0 {name=l902 sig_type=std_logic lab=nb}
C {lab_pin.sym} 250 330 0 0 {name=l903 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 300 0 1 {name=l904 sig_type=std_logic lab=vss}
T {replica of a slice sink at 100 uA, so the sink's Vds equals its own Vgs, as in the global bias diode} 380 290 0 0 0.2 0.2 {layer=8}
