v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Booster bias slice} -400 -420 0 0 0.8 0.8 {weight=bold}
T {One at each end of the array, outputs joined. From the current on ibb it makes the common-node} -400 -380 0 0 0.3 0.3 {}
T {references, the shared replica followers and the bias of every slice's two boosters.} -400 -350 0 0 0.3 0.3 {}
T {Common-node references} 130 -90 0 0 0.5 0.5 {weight=bold}
T {0.158 vdda below vdda, which with the booster offset splits the PMOS stack evenly at ss_hot} 380 -10 0 0 0.2 0.2 {layer=8}
T {a ratio, so the split of the stack does not move with the poly corner} 380 150 0 0 0.2 0.2 {layer=8}
T {0.232 vdda, which with the booster offset keeps ns inside the sink and switch margins} 380 310 0 0 0.2 0.2 {layer=8}
T {holds vpsref to vdda} 380 470 0 0 0.2 0.2 {layer=8}
T {holds vnsref to ground} 380 630 0 0 0.2 0.2 {layer=8}
T {Reference current} 130 880 0 0 0.5 0.5 {weight=bold}
T {diode for the 10 uA from the global bias} 380 960 0 0 0.2 0.2 {layer=8}
T {114 uA: 48 uA of follower and eight booster inputs of 8 uA} 380 1120 0 0 0.2 0.2 {layer=8}
T {10 uA, fold current of the source boosters} 380 1280 0 0 0.2 0.2 {layer=8}
T {2 uA, rn pull-up of the sink boosters} 380 1440 0 0 0.2 0.2 {layer=8}
T {2 uA, fold cascode gate of the source boosters} 380 1600 0 0 0.2 0.2 {layer=8}
T {10 uA into the PMOS reference diode} 380 1760 0 0 0.2 0.2 {layer=8}
T {PMOS reference diode} 380 1920 0 0 0.2 0.2 {layer=8}
T {114 uA: 48 uA of follower and eight booster inputs of 8 uA} 380 2080 0 0 0.2 0.2 {layer=8}
T {10 uA, fold current of the sink boosters} 380 2240 0 0 0.2 0.2 {layer=8}
T {2 uA, rp pull-down of the source boosters} 380 2400 0 0 0.2 0.2 {layer=8}
T {2 uA, fold cascode gate of the sink boosters} 380 2560 0 0 0.2 0.2 {layer=8}
T {Booster bias diodes} 1030 -90 0 0 0.5 0.5 {weight=bold}
T {replica of the source booster's fold source} 1280 -10 0 0 0.2 0.2 {layer=8}
T {replica of the rp pull-down} 1280 150 0 0 0.2 0.2 {layer=8}
T {replica of the sink booster's fold source} 1280 310 0 0 0.2 0.2 {layer=8}
T {replica of the rn pull-up} 1280 470 0 0 0.2 0.2 {layer=8}
T {Fold cascode gates} 1030 720 0 0 0.5 0.5 {weight=bold}
T {fold level about 0.3 V below vdda at 2 uA} 1280 800 0 0 0.2 0.2 {layer=8}
T {replica of the fold cascode, so the fold node sits near fpref} 1280 960 0 0 0.2 0.2 {layer=8}
T {fold level about 0.3 V above ground at 2 uA} 1280 1120 0 0 0.2 0.2 {layer=8}
T {replica of the sink fold cascode} 1280 1280 0 0 0.2 0.2 {layer=8}
T {Replica followers} 1030 1530 0 0 0.5 0.5 {weight=bold}
T {booster inputs' density at 48 uA, so ps sits near vpsref} 1280 1610 0 0 0.2 0.2 {layer=8}
T {xp is shared by 16 booster inputs} 1280 1770 0 0 0.2 0.2 {layer=8}
T {booster inputs' density at 48 uA, so ns sits near vnsref} 1280 1930 0 0 0.2 0.2 {layer=8}
T {zn is shared by 16 booster inputs} 1280 2090 0 0 0.2 0.2 {layer=8}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
N 230 -10 230 -30 {lab=vdda}
N 230 50 230 70 {lab=vpsref}
N 230 150 230 130 {lab=vpsref}
N 230 210 230 230 {lab=vnsref}
N 230 310 230 290 {lab=vnsref}
N 230 370 230 390 {lab=vss}
N 230 470 230 450 {lab=vpsref}
N 230 530 230 550 {lab=vdda}
N 230 630 230 610 {lab=vnsref}
N 230 690 230 710 {lab=vss}
N 250 960 250 940 {lab=ibb}
N 210 990 190 990 {lab=ibb}
N 250 990 290 990 {lab=vss}
N 250 1020 250 1040 {lab=vss}
N 250 1120 250 1100 {lab=xp}
N 210 1150 190 1150 {lab=ibb}
N 250 1150 290 1150 {lab=vss}
N 250 1180 250 1200 {lab=vss}
N 250 1280 250 1260 {lab=vbfp}
N 210 1310 190 1310 {lab=ibb}
N 250 1310 290 1310 {lab=vss}
N 250 1340 250 1360 {lab=vss}
N 250 1440 250 1420 {lab=vbkn}
N 210 1470 190 1470 {lab=ibb}
N 250 1470 290 1470 {lab=vss}
N 250 1500 250 1520 {lab=vss}
N 250 1600 250 1580 {lab=vcp}
N 210 1630 190 1630 {lab=ibb}
N 250 1630 290 1630 {lab=vss}
N 250 1660 250 1680 {lab=vss}
N 250 1760 250 1740 {lab=pr}
N 210 1790 190 1790 {lab=ibb}
N 250 1790 290 1790 {lab=vss}
N 250 1820 250 1840 {lab=vss}
N 250 1920 250 1900 {lab=vdda}
N 210 1950 190 1950 {lab=pr}
N 250 1950 290 1950 {lab=vdda}
N 250 1980 250 2000 {lab=pr}
N 250 2080 250 2060 {lab=vdda}
N 210 2110 190 2110 {lab=pr}
N 250 2110 290 2110 {lab=vdda}
N 250 2140 250 2160 {lab=zn}
N 250 2240 250 2220 {lab=vdda}
N 210 2270 190 2270 {lab=pr}
N 250 2270 290 2270 {lab=vdda}
N 250 2300 250 2320 {lab=vbfn}
N 250 2400 250 2380 {lab=vdda}
N 210 2430 190 2430 {lab=pr}
N 250 2430 290 2430 {lab=vdda}
N 250 2460 250 2480 {lab=vbkp}
N 250 2560 250 2540 {lab=vdda}
N 210 2590 190 2590 {lab=pr}
N 250 2590 290 2590 {lab=vdda}
N 250 2620 250 2640 {lab=vcn}
N 1150 -10 1150 -30 {lab=vdda}
N 1110 20 1090 20 {lab=vbfp}
N 1150 20 1190 20 {lab=vdda}
N 1150 50 1150 70 {lab=vbfp}
N 1150 150 1150 130 {lab=vbkp}
N 1110 180 1090 180 {lab=vbkp}
N 1150 180 1190 180 {lab=vss}
N 1150 210 1150 230 {lab=vss}
N 1150 310 1150 290 {lab=vbfn}
N 1110 340 1090 340 {lab=vbfn}
N 1150 340 1190 340 {lab=vss}
N 1150 370 1150 390 {lab=vss}
N 1150 470 1150 450 {lab=vdda}
N 1110 500 1090 500 {lab=vbkn}
N 1150 500 1190 500 {lab=vdda}
N 1150 530 1150 550 {lab=vbkn}
N 1130 800 1130 780 {lab=vdda}
N 1130 860 1130 880 {lab=fpref}
N 1150 960 1150 940 {lab=fpref}
N 1110 990 1090 990 {lab=vcp}
N 1150 990 1190 990 {lab=fpref}
N 1150 1020 1150 1040 {lab=vcp}
N 1130 1120 1130 1100 {lab=fnref}
N 1130 1180 1130 1200 {lab=vss}
N 1150 1280 1150 1260 {lab=vcn}
N 1110 1310 1090 1310 {lab=vcn}
N 1150 1310 1190 1310 {lab=vss}
N 1150 1340 1150 1360 {lab=fnref}
N 1150 1610 1150 1590 {lab=vdda}
N 1110 1640 1090 1640 {lab=vpsref}
N 1150 1640 1190 1640 {lab=vss}
N 1150 1670 1150 1690 {lab=xp}
N 1130 1770 1130 1750 {lab=xp}
N 1130 1830 1130 1850 {lab=vss}
N 1150 1930 1150 1910 {lab=zn}
N 1110 1960 1090 1960 {lab=vnsref}
N 1150 1960 1190 1960 {lab=zn}
N 1150 1990 1150 2010 {lab=vss}
N 1130 2090 1130 2070 {lab=zn}
N 1130 2150 1130 2170 {lab=vss}
C {lab_pin.sym} 230 -30 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 230 70 0 0 {name=l2 sig_type=std_logic lab=vpsref}
C {sg13g2_pr/rhigh.sym} 230 20 0 0 {name=Rr1
w=0.5u
l=17.4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 230 130 0 0 {name=l3 sig_type=std_logic lab=vpsref}
C {lab_pin.sym} 230 230 0 0 {name=l4 sig_type=std_logic lab=vnsref}
C {sg13g2_pr/rhigh.sym} 230 180 0 0 {name=Rr2
w=0.5u
l=67.2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 230 290 0 0 {name=l5 sig_type=std_logic lab=vnsref}
C {lab_pin.sym} 230 390 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 230 340 0 0 {name=Rr3
w=0.5u
l=25.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 230 450 0 0 {name=l7 sig_type=std_logic lab=vpsref}
C {lab_pin.sym} 230 550 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 230 500 0 0 {name=Crp
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 230 610 0 0 {name=l9 sig_type=std_logic lab=vnsref}
C {lab_pin.sym} 230 710 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 230 660 0 0 {name=Crn
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 940 0 0 {name=l11 sig_type=std_logic lab=ibb}
C {lab_pin.sym} 190 990 0 0 {name=l12 sig_type=std_logic lab=ibb}
C {lab_pin.sym} 290 990 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 1040 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 990 0 0 {name=Mnr
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 1100 0 0 {name=l15 sig_type=std_logic lab=xp}
C {lab_pin.sym} 190 1150 0 0 {name=l16 sig_type=std_logic lab=ibb}
C {lab_pin.sym} 290 1150 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 1200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1150 0 0 {name=Msxp
l=2u
w=45.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 1260 0 0 {name=l19 sig_type=std_logic lab=vbfp}
C {lab_pin.sym} 190 1310 0 0 {name=l20 sig_type=std_logic lab=ibb}
C {lab_pin.sym} 290 1310 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 1360 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1310 0 0 {name=Msfp
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 1420 0 0 {name=l23 sig_type=std_logic lab=vbkn}
C {lab_pin.sym} 190 1470 0 0 {name=l24 sig_type=std_logic lab=ibb}
C {lab_pin.sym} 290 1470 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 1520 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1470 0 0 {name=Mskn
l=2u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 1580 0 0 {name=l27 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 190 1630 0 0 {name=l28 sig_type=std_logic lab=ibb}
C {lab_pin.sym} 290 1630 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 1680 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1630 0 0 {name=Mscp
l=2u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 1740 0 0 {name=l31 sig_type=std_logic lab=pr}
C {lab_pin.sym} 190 1790 0 0 {name=l32 sig_type=std_logic lab=ibb}
C {lab_pin.sym} 290 1790 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 1840 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1790 0 0 {name=Mspr
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 250 1900 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 1950 0 0 {name=l36 sig_type=std_logic lab=pr}
C {lab_pin.sym} 290 1950 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 2000 0 0 {name=l38 sig_type=std_logic lab=pr}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 1950 0 0 {name=Mpr
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 2060 0 0 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 2110 0 0 {name=l40 sig_type=std_logic lab=pr}
C {lab_pin.sym} 290 2110 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 2160 0 0 {name=l42 sig_type=std_logic lab=zn}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 2110 0 0 {name=Mszn
l=2u
w=91.2u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 2220 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 2270 0 0 {name=l44 sig_type=std_logic lab=pr}
C {lab_pin.sym} 290 2270 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 2320 0 0 {name=l46 sig_type=std_logic lab=vbfn}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 2270 0 0 {name=Msfn
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 2380 0 0 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 2430 0 0 {name=l48 sig_type=std_logic lab=pr}
C {lab_pin.sym} 290 2430 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 2480 0 0 {name=l50 sig_type=std_logic lab=vbkp}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 2430 0 0 {name=Mskp
l=2u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 2540 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 190 2590 0 0 {name=l52 sig_type=std_logic lab=pr}
C {lab_pin.sym} 290 2590 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 250 2640 0 0 {name=l54 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 2590 0 0 {name=Mscn
l=2u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1150 -30 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1090 20 0 0 {name=l56 sig_type=std_logic lab=vbfp}
C {lab_pin.sym} 1190 20 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1150 70 0 0 {name=l58 sig_type=std_logic lab=vbfp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 20 0 0 {name=Mbfpd
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1150 130 0 0 {name=l59 sig_type=std_logic lab=vbkp}
C {lab_pin.sym} 1090 180 0 0 {name=l60 sig_type=std_logic lab=vbkp}
C {lab_pin.sym} 1190 180 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 230 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 180 0 0 {name=Mbkpd
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1150 290 0 0 {name=l63 sig_type=std_logic lab=vbfn}
C {lab_pin.sym} 1090 340 0 0 {name=l64 sig_type=std_logic lab=vbfn}
C {lab_pin.sym} 1190 340 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 390 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 340 0 0 {name=Mbfnd
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1150 450 0 0 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1090 500 0 0 {name=l68 sig_type=std_logic lab=vbkn}
C {lab_pin.sym} 1190 500 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1150 550 0 0 {name=l70 sig_type=std_logic lab=vbkn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 500 0 0 {name=Mbknd
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 780 0 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1130 880 0 0 {name=l72 sig_type=std_logic lab=fpref}
C {sg13g2_pr/rhigh.sym} 1130 830 0 0 {name=Rfp
w=0.5u
l=55u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1150 940 0 0 {name=l73 sig_type=std_logic lab=fpref}
C {lab_pin.sym} 1090 990 0 0 {name=l74 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1190 990 0 1 {name=l75 sig_type=std_logic lab=fpref}
C {lab_pin.sym} 1150 1040 0 0 {name=l76 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 990 0 0 {name=Mcpd
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 1100 0 0 {name=l77 sig_type=std_logic lab=fnref}
C {lab_pin.sym} 1130 1200 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1130 1150 0 0 {name=Rfn
w=0.5u
l=55u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1150 1260 0 0 {name=l79 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1090 1310 0 0 {name=l80 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1190 1310 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 1360 0 0 {name=l82 sig_type=std_logic lab=fnref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 1310 0 0 {name=Mcnd
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1150 1590 0 0 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1090 1640 0 0 {name=l84 sig_type=std_logic lab=vpsref}
C {lab_pin.sym} 1190 1640 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 1690 0 0 {name=l86 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 1640 0 0 {name=Mbpr
l=0.5u
w=72u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1130 1750 0 0 {name=l87 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1130 1850 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1130 1800 0 0 {name=Cxp
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1150 1910 0 0 {name=l89 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1090 1960 0 0 {name=l90 sig_type=std_logic lab=vnsref}
C {lab_pin.sym} 1190 1960 0 1 {name=l91 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1150 2010 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 1960 0 0 {name=Mbnr
l=0.5u
w=72u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 2070 0 0 {name=l93 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1130 2170 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1130 2120 0 0 {name=Czn
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vdda}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -250 -140 0 0 {name=p3 lab=ibb}
C {opin.sym} -250 -100 0 0 {name=p4 lab=xp}
C {opin.sym} -250 -60 0 0 {name=p5 lab=zn}
C {opin.sym} -250 -20 0 0 {name=p6 lab=vbfp}
C {opin.sym} -250 20 0 0 {name=p7 lab=vbkp}
C {opin.sym} -250 60 0 0 {name=p8 lab=vbfn}
C {opin.sym} -250 100 0 0 {name=p9 lab=vbkn}
C {opin.sym} -250 140 0 0 {name=p10 lab=vcp}
C {opin.sym} -250 180 0 0 {name=p11 lab=vcn}
