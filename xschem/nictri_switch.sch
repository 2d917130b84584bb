v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slice switches and cascodes} -400 -420 0 0 0.8 0.8 {weight=bold}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -250 -140 0 0 {name=p3 lab=ps}
C {iopin.sym} -250 -100 0 0 {name=p4 lab=ns}
C {ipin.sym} -250 -60 0 0 {name=p5 lab=sgp_p}
C {ipin.sym} -250 -20 0 0 {name=p6 lab=sgp_n}
C {ipin.sym} -250 20 0 0 {name=p7 lab=sgp_d}
C {ipin.sym} -250 60 0 0 {name=p8 lab=sgn_p}
C {ipin.sym} -250 100 0 0 {name=p9 lab=sgn_n}
C {ipin.sym} -250 140 0 0 {name=p10 lab=sgn_d}
C {ipin.sym} -250 180 0 0 {name=p11 lab=vbnc}
C {ipin.sym} -250 220 0 0 {name=p12 lab=vbpc}
C {iopin.sym} -250 260 0 0 {name=p13 lab=vdump}
C {opin.sym} -250 300 0 0 {name=p14 lab=outp}
C {opin.sym} -250 340 0 0 {name=p15 lab=outn}
T {switch to outp, about 30
mV drop at 75 uA} 380 280 0 0 0.2 0.2 {layer=8}
T {cascode to outp, wide for vdsat
0.14 V in the 0.42 V stack} 380 440 0 0 0.2 0.2 {layer=8}
T {switch to outn, about 30
mV drop at 75 uA} 830 120 0 0 0.2 0.2 {layer=8}
T {cascode to outn, as outp} 830 280 0 0 0.2 0.2 {layer=8}
T {switch to vdump, about 30
mV drop at 75 uA} 1280 120 0 0 0.2 0.2 {layer=8}
T {cascode to vdump, as outp} 1280 280 0 0 0.2 0.2 {layer=8}
T {NMOS sink} 1630 0 0 0 0.5 0.5 {weight=bold}
T {cascode from outp, as outn} 1880 120 0 0 0.2 0.2 {layer=8}
T {switch from outp, 20 mV drop} 1880 280 0 0 0.2 0.2 {layer=8}
T {cascode from outn, gm ro
about 25 at 0.3 V} 2330 120 0 0 0.2 0.2 {layer=8}
T {switch from outn, 20 mV
drop at 75 uA} 2330 280 0 0 0.2 0.2 {layer=8}
T {cascode from vdump, as outn} 2780 120 0 0 0.2 0.2 {layer=8}
T {switch from vdump, 20 mV drop} 2780 280 0 0 0.2 0.2 {layer=8}
T {Dump capacitors} 3130 0 0 0 0.5 0.5 {weight=bold}
T {dump capacitor switch, pmos
half for the 0.6 V output} 3380 120 0 0 0.2 0.2 {layer=8}
T {dump capacitor switch, nmos half} 3380 280 0 0 0.2 0.2 {layer=8}
T {dump capacitor on outp, sized to the
active section extra capacitance} 3830 120 0 0 0.2 0.2 {layer=8}
T {dump capacitor switch, pmos half} 4280 120 0 0 0.2 0.2 {layer=8}
T {dump capacitor switch, nmos half} 4280 280 0 0 0.2 0.2 {layer=8}
T {dump capacitor on outn, as outp} 4730 120 0 0 0.2 0.2 {layer=8}
N 250 280 250 230 {lab=ps}
N 250 340 250 390 {lab=pp}
N 250 390 290 390 {lab=pp}
N 210 310 190 310 {lab=sgp_p}
N 250 310 255 310 {lab=vdda}
N 255 310 255 265 {lab=vdda}
N 255 265 280 265 {lab=vdda}
N 250 440 250 390 {lab=pp}
N 250 500 250 520 {lab=outp}
N 210 470 190 470 {lab=vbpc}
N 250 470 255 470 {lab=vdda}
N 255 470 255 425 {lab=vdda}
N 255 425 280 425 {lab=vdda}
N 700 120 700 100 {lab=ps}
N 700 180 700 230 {lab=pn}
N 700 230 740 230 {lab=pn}
N 660 150 640 150 {lab=sgp_n}
N 700 150 705 150 {lab=vdda}
N 705 150 705 105 {lab=vdda}
N 705 105 730 105 {lab=vdda}
N 700 280 700 230 {lab=pn}
N 700 340 700 360 {lab=outn}
N 660 310 640 310 {lab=vbpc}
N 700 310 705 310 {lab=vdda}
N 705 310 705 265 {lab=vdda}
N 705 265 730 265 {lab=vdda}
N 1150 120 1150 100 {lab=ps}
N 1150 180 1150 230 {lab=pd}
N 1150 230 1190 230 {lab=pd}
N 1110 150 1090 150 {lab=sgp_d}
N 1150 150 1155 150 {lab=vdda}
N 1155 150 1155 105 {lab=vdda}
N 1155 105 1180 105 {lab=vdda}
N 1150 280 1150 230 {lab=pd}
N 1150 340 1150 360 {lab=vdump}
N 1110 310 1090 310 {lab=vbpc}
N 1150 310 1155 310 {lab=vdda}
N 1155 310 1155 265 {lab=vdda}
N 1155 265 1180 265 {lab=vdda}
N 1750 120 1750 100 {lab=outp}
N 1750 180 1750 230 {lab=np}
N 1750 230 1790 230 {lab=np}
N 1710 150 1690 150 {lab=vbnc}
N 1750 150 1755 150 {lab=vss}
N 1755 150 1755 195 {lab=vss}
N 1755 195 1780 195 {lab=vss}
N 1750 280 1750 230 {lab=np}
N 1750 340 1750 390 {lab=ns}
N 1710 310 1690 310 {lab=sgn_p}
N 1750 310 1755 310 {lab=vss}
N 1755 310 1755 355 {lab=vss}
N 1755 355 1780 355 {lab=vss}
N 2200 120 2200 100 {lab=outn}
N 2200 180 2200 230 {lab=nn}
N 2200 230 2240 230 {lab=nn}
N 2160 150 2140 150 {lab=vbnc}
N 2200 150 2205 150 {lab=vss}
N 2205 150 2205 195 {lab=vss}
N 2205 195 2230 195 {lab=vss}
N 2200 280 2200 230 {lab=nn}
N 2200 340 2200 360 {lab=ns}
N 2160 310 2140 310 {lab=sgn_n}
N 2200 310 2205 310 {lab=vss}
N 2205 310 2205 355 {lab=vss}
N 2205 355 2230 355 {lab=vss}
N 2650 120 2650 100 {lab=vdump}
N 2650 180 2650 230 {lab=nd}
N 2650 230 2690 230 {lab=nd}
N 2610 150 2590 150 {lab=vbnc}
N 2650 150 2655 150 {lab=vss}
N 2655 150 2655 195 {lab=vss}
N 2655 195 2680 195 {lab=vss}
N 2650 280 2650 230 {lab=nd}
N 2650 340 2650 360 {lab=ns}
N 2610 310 2590 310 {lab=sgn_d}
N 2650 310 2655 310 {lab=vss}
N 2655 310 2655 355 {lab=vss}
N 2655 355 2680 355 {lab=vss}
N 3250 120 3250 100 {lab=outp}
N 3250 180 3250 230 {lab=cpx}
N 3250 230 3290 230 {lab=cpx}
N 3210 150 3190 150 {lab=sgp_d}
N 3250 150 3255 150 {lab=vdda}
N 3255 150 3255 105 {lab=vdda}
N 3255 105 3280 105 {lab=vdda}
N 3250 280 3250 230 {lab=cpx}
N 3250 340 3250 360 {lab=outp}
N 3210 310 3190 310 {lab=sgn_d}
N 3250 310 3255 310 {lab=vss}
N 3255 310 3255 355 {lab=vss}
N 3255 355 3280 355 {lab=vss}
N 3700 120 3700 100 {lab=cpx}
N 3700 180 3700 200 {lab=vss}
N 4150 120 4150 100 {lab=outn}
N 4150 180 4150 230 {lab=cnx}
N 4150 230 4190 230 {lab=cnx}
N 4110 150 4090 150 {lab=sgp_d}
N 4150 150 4155 150 {lab=vdda}
N 4155 150 4155 105 {lab=vdda}
N 4155 105 4180 105 {lab=vdda}
N 4150 280 4150 230 {lab=cnx}
N 4150 340 4150 360 {lab=outn}
N 4110 310 4090 310 {lab=sgn_d}
N 4150 310 4155 310 {lab=vss}
N 4155 310 4155 355 {lab=vss}
N 4155 355 4180 355 {lab=vss}
N 4600 120 4600 100 {lab=cnx}
N 4600 180 4600 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 310 0 0 {name=Mpsp
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 150 0 0 {name=Mpsn
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 150 0 0 {name=Mpsd
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 470 0 0 {name=Mpcp
l=0.5u
w=96u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 310 0 0 {name=Mpcn
l=0.5u
w=96u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 310 0 0 {name=Mpcd
l=0.5u
w=96u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 310 0 0 {name=Mnsn
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 310 0 0 {name=Mnsp
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 310 0 0 {name=Mnsd
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 150 0 0 {name=Mncn
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 150 0 0 {name=Mncp
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 150 0 0 {name=Mncd
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 310 0 0 {name=Mkpn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3230 150 0 0 {name=Mkpp
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3700 150 0 0 {name=Ckp
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4130 310 0 0 {name=Mknn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4130 150 0 0 {name=Mknp
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4600 150 0 0 {name=Ckn
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 290 390 0 1 {name=l148 sig_type=std_logic lab=pp}
C {lab_pin.sym} 190 310 0 0 {name=l149 sig_type=std_logic lab=sgp_p}
C {lab_pin.sym} 280 265 0 1 {name=l150 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 520 0 0 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 190 470 0 0 {name=l152 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 280 425 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 700 100 0 0 {name=l154 sig_type=std_logic lab=ps}
C {lab_pin.sym} 740 230 0 1 {name=l155 sig_type=std_logic lab=pn}
C {lab_pin.sym} 640 150 0 0 {name=l156 sig_type=std_logic lab=sgp_n}
C {lab_pin.sym} 730 105 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 700 360 0 0 {name=l158 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 310 0 0 {name=l159 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 730 265 0 1 {name=l160 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1150 100 0 0 {name=l161 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1190 230 0 1 {name=l162 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1090 150 0 0 {name=l163 sig_type=std_logic lab=sgp_d}
C {lab_pin.sym} 1180 105 0 1 {name=l164 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1150 360 0 0 {name=l165 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 1090 310 0 0 {name=l166 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1180 265 0 1 {name=l167 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1750 100 0 0 {name=l168 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1790 230 0 1 {name=l169 sig_type=std_logic lab=np}
C {lab_pin.sym} 1690 150 0 0 {name=l170 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1780 195 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1690 310 0 0 {name=l173 sig_type=std_logic lab=sgn_p}
C {lab_pin.sym} 1780 355 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 100 0 0 {name=l177 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2240 230 0 1 {name=l178 sig_type=std_logic lab=nn}
C {lab_pin.sym} 2140 150 0 0 {name=l179 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2230 195 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 360 0 0 {name=l181 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2140 310 0 0 {name=l182 sig_type=std_logic lab=sgn_n}
C {lab_pin.sym} 2230 355 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 100 0 0 {name=l184 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 2690 230 0 1 {name=l185 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2590 150 0 0 {name=l186 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2680 195 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 360 0 0 {name=l188 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2590 310 0 0 {name=l189 sig_type=std_logic lab=sgn_d}
C {lab_pin.sym} 2680 355 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3250 100 0 0 {name=l191 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3290 230 0 1 {name=l192 sig_type=std_logic lab=cpx}
C {lab_pin.sym} 3190 150 0 0 {name=l193 sig_type=std_logic lab=sgp_d}
C {lab_pin.sym} 3280 105 0 1 {name=l194 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3250 360 0 0 {name=l195 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3190 310 0 0 {name=l196 sig_type=std_logic lab=sgn_d}
C {lab_pin.sym} 3280 355 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 100 0 0 {name=l198 sig_type=std_logic lab=cpx}
C {lab_pin.sym} 3700 200 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4150 100 0 0 {name=l200 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4190 230 0 1 {name=l201 sig_type=std_logic lab=cnx}
C {lab_pin.sym} 4090 150 0 0 {name=l202 sig_type=std_logic lab=sgp_d}
C {lab_pin.sym} 4180 105 0 1 {name=l203 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4150 360 0 0 {name=l204 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4090 310 0 0 {name=l205 sig_type=std_logic lab=sgn_d}
C {lab_pin.sym} 4180 355 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4600 100 0 0 {name=l207 sig_type=std_logic lab=cnx}
C {lab_pin.sym} 4600 200 0 0 {name=l208 sig_type=std_logic lab=vss}
T {Off-path clamps} 130 570 0 0 0.5 0.5 {weight=bold}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=Mxpp
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 690 0 0 {name=l901 sig_type=std_logic lab=pp}
C {lab_pin.sym} 280 720 0 0 {name=l902 sig_type=std_logic lab=sgp_p}
C {lab_pin.sym} 320 750 0 0 {name=l903 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 320 720 0 1 {name=l904 sig_type=std_logic lab=vss}
T {holds an idle pmos path at vdump, so its cascode stops at once} 450 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 870 0 0 {name=Mxpn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 840 0 0 {name=l905 sig_type=std_logic lab=pn}
C {lab_pin.sym} 280 870 0 0 {name=l906 sig_type=std_logic lab=sgp_n}
C {lab_pin.sym} 320 900 0 0 {name=l907 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 320 870 0 1 {name=l908 sig_type=std_logic lab=vss}
T {holds an idle pmos path at vdump, so its cascode stops at once} 450 860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=Mxpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 990 0 0 {name=l909 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 1020 0 0 {name=l910 sig_type=std_logic lab=sgp_d}
C {lab_pin.sym} 320 1050 0 0 {name=l911 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 320 1020 0 1 {name=l912 sig_type=std_logic lab=vss}
T {holds an idle pmos path at vdump, so its cascode stops at once} 450 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1170 0 0 {name=Mxnp
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1200 0 0 {name=l913 sig_type=std_logic lab=np}
C {lab_pin.sym} 280 1170 0 0 {name=l914 sig_type=std_logic lab=sgn_p}
C {lab_pin.sym} 320 1140 0 0 {name=l915 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 320 1170 0 1 {name=l916 sig_type=std_logic lab=vdda}
T {holds an idle nmos path at vdump, so its cascode stops at once} 450 1160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=Mxnn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1350 0 0 {name=l917 sig_type=std_logic lab=nn}
C {lab_pin.sym} 280 1320 0 0 {name=l918 sig_type=std_logic lab=sgn_n}
C {lab_pin.sym} 320 1290 0 0 {name=l919 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 320 1320 0 1 {name=l920 sig_type=std_logic lab=vdda}
T {holds an idle nmos path at vdump, so its cascode stops at once} 450 1310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1470 0 0 {name=Mxnd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1500 0 0 {name=l921 sig_type=std_logic lab=nd}
C {lab_pin.sym} 280 1470 0 0 {name=l922 sig_type=std_logic lab=sgn_d}
C {lab_pin.sym} 320 1440 0 0 {name=l923 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 320 1470 0 1 {name=l924 sig_type=std_logic lab=vdda}
T {holds an idle nmos path at vdump, so its cascode stops at once} 450 1460 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 250 230 0 1 {name=l146 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1750 390 0 1 {name=l172 sig_type=std_logic lab=ns}
