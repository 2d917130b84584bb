v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Global bias} -400 -420 0 0 0.8 0.8 {weight=bold}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
T {Source bias} 130 -150 0 0 0.5 0.5 {weight=bold}
T {half a slice source at the
same density sets vbp from imn} 380 -30 0 0 0.2 0.2 {layer=8}
T {filters vbp} 830 -30 0 0 0.2 0.2 {layer=8}
T {decouples vbp to vdda} 1280 -30 0 0 0.2 0.2 {layer=8}
T {Sink bias} 1630 -150 0 0 0.5 0.5 {weight=bold}
T {mirrors imn into the nmos diode} 1880 -30 0 0 0.2 0.2 {layer=8}
T {half a slice sink, 5%
wider to balance the sink
against the source current} 1880 130 0 0 0.2 0.2 {layer=8}
T {decouples vbn} 2330 -30 0 0 0.2 0.2 {layer=8}
T {Cascode bias currents} 2680 -150 0 0 0.5 0.5 {weight=bold}
T {about 100 uA in each nmos
cascode bias diode, so it
recovers from switching kicks} 2930 -30 0 0 0.2 0.2 {layer=8}
T {about 100 uA in each pmos
cascode bias diode} 3380 -30 0 0 0.2 0.2 {layer=8}
N 250 -30 250 -50 {lab=vdda}
N 250 30 250 50 {lab=imn}
N 210 0 190 0 {lab=imn}
N 190 0 190 50 {lab=imn}
N 190 50 250 50 {lab=imn}
N 250 0 255 0 {lab=vdda}
N 255 0 255 -30 {lab=vdda}
N 255 -30 250 -30 {lab=vdda}
N 700 -30 700 -50 {lab=imn}
N 700 30 700 50 {lab=vbp}
N 1150 -30 1150 -50 {lab=vdda}
N 1150 30 1150 50 {lab=vbp}
N 1750 -30 1750 -50 {lab=vdda}
N 1750 30 1750 80 {lab=vbn}
N 1750 80 1790 80 {lab=vbn}
N 1710 0 1690 0 {lab=imn}
N 1750 0 1755 0 {lab=vdda}
N 1755 0 1755 -30 {lab=vdda}
N 1755 -30 1750 -30 {lab=vdda}
N 1750 130 1750 80 {lab=vbn}
N 1750 190 1750 210 {lab=vss}
N 1710 160 1690 160 {lab=vbn}
N 1690 160 1690 80 {lab=vbn}
N 1690 80 1750 80 {lab=vbn}
N 1750 160 1755 160 {lab=vss}
N 1755 160 1755 190 {lab=vss}
N 1755 190 1750 190 {lab=vss}
N 2200 -30 2200 -50 {lab=vbn}
N 2200 30 2200 50 {lab=vss}
N 2800 -30 2800 -50 {lab=vdda}
N 2800 30 2800 50 {lab=ibnc}
N 2760 0 2740 0 {lab=imn}
N 2800 0 2805 0 {lab=vdda}
N 2805 0 2805 -30 {lab=vdda}
N 2805 -30 2800 -30 {lab=vdda}
N 3250 -30 3250 -50 {lab=ibpc}
N 3250 30 3250 50 {lab=vss}
N 3210 0 3190 0 {lab=vbn}
N 3250 0 3255 0 {lab=vss}
N 3255 0 3255 30 {lab=vss}
N 3255 30 3250 30 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 0 0 0 {name=Mpd
l=1.05u
w=105u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 0 0 0 {name=Mpm
l=1.05u
w=105u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 160 0 0 {name=Mnd
l=7u
w=105u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 0 0 0 {name=Mpc
l=1.05u
w=560u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 0 0 0 {name=Mnc
l=7u
w=520u
ng=52
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=Rp
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1150 0 0 0 {name=Cp
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Cn
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -250 -140 0 0 {name=p3 lab=imn}
C {opin.sym} -250 -100 0 0 {name=p4 lab=vbn}
C {opin.sym} -250 -60 0 0 {name=p5 lab=vbp}
C {opin.sym} -250 -20 0 0 {name=p6 lab=ibnc}
C {opin.sym} -250 20 0 0 {name=p7 lab=ibpc}
C {lab_pin.sym} 250 -50 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 50 0 1 {name=l9 sig_type=std_logic lab=imn}
C {lab_pin.sym} 700 -50 0 0 {name=l10 sig_type=std_logic lab=imn}
C {lab_pin.sym} 700 50 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1150 -50 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1150 50 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1750 -50 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1790 80 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1690 0 0 0 {name=l16 sig_type=std_logic lab=imn}
C {lab_pin.sym} 1750 210 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -50 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2200 50 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 -50 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2800 50 0 0 {name=l21 sig_type=std_logic lab=ibnc}
C {lab_pin.sym} 2740 0 0 0 {name=l22 sig_type=std_logic lab=imn}
C {lab_pin.sym} 3250 -50 0 0 {name=l23 sig_type=std_logic lab=ibpc}
C {lab_pin.sym} 3250 50 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3190 0 0 0 {name=l25 sig_type=std_logic lab=vbn}
