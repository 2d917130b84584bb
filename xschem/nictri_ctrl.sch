v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slice latches and switch drivers} -400 -420 0 0 0.8 0.8 {weight=bold}
T {Ports} -400 -300 0 0 0.5 0.5 {weight=bold}
C {iopin.sym} -250 -220 0 0 {name=p1 lab=vddd}
C {iopin.sym} -250 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -250 -140 0 0 {name=p3 lab=clk}
C {ipin.sym} -250 -100 0 0 {name=p4 lab=pos}
C {ipin.sym} -250 -60 0 0 {name=p5 lab=neg}
C {ipin.sym} -250 -20 0 0 {name=p6 lab=dmp}
C {opin.sym} -250 20 0 0 {name=p7 lab=sgp_p}
C {opin.sym} -250 60 0 0 {name=p8 lab=sgp_n}
C {opin.sym} -250 100 0 0 {name=p9 lab=sgp_d}
C {opin.sym} -250 140 0 0 {name=p10 lab=sgn_p}
C {opin.sym} -250 180 0 0 {name=p11 lab=sgn_n}
C {opin.sym} -250 220 0 0 {name=p12 lab=sgn_d}
T {Clock inverters} 130 -150 0 0 0.5 0.5 {weight=bold}
T {twice the nmos width for equal edges} 380 -30 0 0 0.2 0.2 {layer=8}
T {local clock inverter, min size} 380 130 0 0 0.2 0.2 {layer=8}
T {twice the nmos width for equal edges} 830 -30 0 0 0.2 0.2 {layer=8}
T {second clock phase} 830 130 0 0 0.2 0.2 {layer=8}
T {Latch pos} 1180 -150 0 0 0.5 0.5 {weight=bold}
T {transparent while clk is low} 1180 -115 0 0 0.25 0.25 {}
T {pmos half of the transmission gate} 1430 -30 0 0 0.2 0.2 {layer=8}
T {transmission gate, passes
the control while clk is low} 1430 130 0 0 0.2 0.2 {layer=8}
T {twice the nmos width for equal edges} 1880 -30 0 0 0.2 0.2 {layer=8}
T {latch inverter} 1880 130 0 0 0.2 0.2 {layer=8}
T {weak keeper} 2330 -30 0 0 0.2 0.2 {layer=8}
T {keeper enabled while clk is high} 2330 130 0 0 0.2 0.2 {layer=8}
T {keeper enabled while clk is high} 2330 290 0 0 0.2 0.2 {layer=8}
T {weak keeper, overridden by
the transmission gate} 2330 450 0 0 0.2 0.2 {layer=8}
T {Latch neg} 2680 -150 0 0 0.5 0.5 {weight=bold}
T {pmos half of the transmission gate} 2930 -30 0 0 0.2 0.2 {layer=8}
T {transmission gate, passes
the control while clk is low} 2930 130 0 0 0.2 0.2 {layer=8}
T {twice the nmos width for equal edges} 3380 -30 0 0 0.2 0.2 {layer=8}
T {latch inverter} 3380 130 0 0 0.2 0.2 {layer=8}
T {weak keeper} 3830 -30 0 0 0.2 0.2 {layer=8}
T {keeper enabled while clk is high} 3830 130 0 0 0.2 0.2 {layer=8}
T {keeper enabled while clk is high} 3830 290 0 0 0.2 0.2 {layer=8}
T {weak keeper, overridden by
the transmission gate} 3830 450 0 0 0.2 0.2 {layer=8}
T {Latch dmp} 130 750 0 0 0.5 0.5 {weight=bold}
T {pmos half of the transmission gate} 380 870 0 0 0.2 0.2 {layer=8}
T {transmission gate, passes
the control while clk is low} 380 1030 0 0 0.2 0.2 {layer=8}
T {twice the nmos width for equal edges} 830 870 0 0 0.2 0.2 {layer=8}
T {latch inverter} 830 1030 0 0 0.2 0.2 {layer=8}
T {weak keeper} 1280 870 0 0 0.2 0.2 {layer=8}
T {keeper enabled while clk is high} 1280 1030 0 0 0.2 0.2 {layer=8}
T {keeper enabled while clk is high} 1280 1190 0 0 0.2 0.2 {layer=8}
T {weak keeper, overridden by
the transmission gate} 1280 1350 0 0 0.2 0.2 {layer=8}
T {Dump select} 1630 750 0 0 0.5 0.5 {weight=bold}
T {lp_q, ln_q and ld_q are the inverted latched controls
dn is high for dmp or when neither pos nor neg is set} 1630 785 0 0 0.25 0.25 {}
T {nand pull-up} 1880 870 0 0 0.2 0.2 {layer=8}
T {pos or neg select, nand of
the inverted latches} 1880 1030 0 0 0.2 0.2 {layer=8}
T {series nmos of the nand} 1880 1190 0 0 0.2 0.2 {layer=8}
T {nand pull-up} 2330 870 0 0 0.2 0.2 {layer=8}
T {nand pull-up} 2780 870 0 0 0.2 0.2 {layer=8}
T {dump when dmp is set or
neither pos nor neg} 2780 1030 0 0 0.2 0.2 {layer=8}
T {series nmos of the nand} 2780 1190 0 0 0.2 0.2 {layer=8}
T {nand pull-up} 3230 870 0 0 0.2 0.2 {layer=8}
T {twice the nmos width} 3680 870 0 0 0.2 0.2 {layer=8}
T {inverted dump for the nmos driver} 3680 1030 0 0 0.2 0.2 {layer=8}
T {True latched controls} 130 1650 0 0 0.5 0.5 {weight=bold}
T {twice the nmos width} 380 1770 0 0 0.2 0.2 {layer=8}
T {true latched pos for the pmos driver} 380 1930 0 0 0.2 0.2 {layer=8}
T {twice the nmos width} 830 1770 0 0 0.2 0.2 {layer=8}
T {true latched neg for the pmos driver} 830 1930 0 0 0.2 0.2 {layer=8}
T {NMOS switch drivers} 1180 1650 0 0 0.5 0.5 {weight=bold}
T {fast rise and slow fall for make before break} 1180 1685 0 0 0.25 0.25 {}
T {strong pull-up, fast
turn-on, make before break} 1430 1770 0 0 0.2 0.2 {layer=8}
T {weak long pull-down, slow
turn-off of the sink switch} 1430 1930 0 0 0.2 0.2 {layer=8}
T {strong pull-up, fast
turn-on, make before break} 1880 1770 0 0 0.2 0.2 {layer=8}
T {weak long pull-down, slow
turn-off of the sink switch} 1880 1930 0 0 0.2 0.2 {layer=8}
T {strong pull-up, fast
turn-on, make before break} 2330 1770 0 0 0.2 0.2 {layer=8}
T {weak long pull-down, slow
turn-off of the dump switch} 2330 1930 0 0 0.2 0.2 {layer=8}
T {PMOS switch drivers} 2680 1650 0 0 0.5 0.5 {weight=bold}
T {fast fall and slow rise for make before break} 2680 1685 0 0 0.25 0.25 {}
T {weak long pull-up, slow
turn-off, make before break} 2930 1770 0 0 0.2 0.2 {layer=8}
T {strong pull-down, fast
turn-on of the source switch} 2930 1930 0 0 0.2 0.2 {layer=8}
T {weak long pull-up, slow
turn-off, make before break} 3380 1770 0 0 0.2 0.2 {layer=8}
T {strong pull-down, fast
turn-on of the source switch} 3380 1930 0 0 0.2 0.2 {layer=8}
T {weak long pull-up, slow
turn-off, make before break} 3830 1770 0 0 0.2 0.2 {layer=8}
T {strong pull-down, fast
turn-on of the dump switch} 3830 1930 0 0 0.2 0.2 {layer=8}
N 250 -30 250 -50 {lab=vddd}
N 250 30 250 80 {lab=clkb}
N 250 80 290 80 {lab=clkb}
N 210 0 190 0 {lab=clk}
N 190 0 190 80 {lab=clk}
N 190 80 190 160 {lab=clk}
N 250 0 255 0 {lab=vddd}
N 255 0 255 -30 {lab=vddd}
N 255 -30 250 -30 {lab=vddd}
N 250 130 250 80 {lab=clkb}
N 250 190 250 210 {lab=vss}
N 210 160 190 160 {lab=clk}
N 250 160 255 160 {lab=vss}
N 255 160 255 190 {lab=vss}
N 255 190 250 190 {lab=vss}
N 700 -30 700 -50 {lab=vddd}
N 700 30 700 80 {lab=clkd}
N 700 80 740 80 {lab=clkd}
N 660 0 640 0 {lab=clkb}
N 640 0 640 80 {lab=clkb}
N 640 80 640 160 {lab=clkb}
N 700 0 705 0 {lab=vddd}
N 705 0 705 -30 {lab=vddd}
N 705 -30 700 -30 {lab=vddd}
N 700 130 700 80 {lab=clkd}
N 700 190 700 210 {lab=vss}
N 660 160 640 160 {lab=clkb}
N 700 160 705 160 {lab=vss}
N 705 160 705 190 {lab=vss}
N 705 190 700 190 {lab=vss}
N 1300 -30 1300 -50 {lab=lp_x}
N 1300 30 1300 80 {lab=pos}
N 1300 80 1340 80 {lab=pos}
N 1260 0 1240 0 {lab=clkd}
N 1300 0 1305 0 {lab=vddd}
N 1305 0 1305 -45 {lab=vddd}
N 1305 -45 1330 -45 {lab=vddd}
N 1300 130 1300 80 {lab=pos}
N 1300 190 1300 210 {lab=lp_x}
N 1260 160 1240 160 {lab=clkb}
N 1300 160 1305 160 {lab=vss}
N 1305 160 1305 205 {lab=vss}
N 1305 205 1330 205 {lab=vss}
N 1750 -30 1750 -50 {lab=vddd}
N 1750 30 1750 80 {lab=lp_q}
N 1750 80 1790 80 {lab=lp_q}
N 1710 0 1690 0 {lab=lp_x}
N 1690 0 1690 80 {lab=lp_x}
N 1690 80 1690 160 {lab=lp_x}
N 1750 0 1755 0 {lab=vddd}
N 1755 0 1755 -30 {lab=vddd}
N 1755 -30 1750 -30 {lab=vddd}
N 1750 130 1750 80 {lab=lp_q}
N 1750 190 1750 210 {lab=vss}
N 1710 160 1690 160 {lab=lp_x}
N 1750 160 1755 160 {lab=vss}
N 1755 160 1755 190 {lab=vss}
N 1755 190 1750 190 {lab=vss}
N 2200 -30 2200 -50 {lab=vddd}
N 2200 30 2200 80 {lab=lp_f2}
N 2200 80 2240 80 {lab=lp_f2}
N 2160 0 2140 0 {lab=lp_q}
N 2200 0 2205 0 {lab=vddd}
N 2205 0 2205 -30 {lab=vddd}
N 2205 -30 2200 -30 {lab=vddd}
N 2200 130 2200 80 {lab=lp_f2}
N 2200 190 2200 240 {lab=lp_x}
N 2200 240 2240 240 {lab=lp_x}
N 2160 160 2140 160 {lab=clkb}
N 2200 160 2205 160 {lab=vddd}
N 2205 160 2205 115 {lab=vddd}
N 2205 115 2230 115 {lab=vddd}
N 2200 290 2200 240 {lab=lp_x}
N 2200 350 2200 400 {lab=lp_f1}
N 2200 400 2240 400 {lab=lp_f1}
N 2160 320 2140 320 {lab=clkd}
N 2200 320 2205 320 {lab=vss}
N 2205 320 2205 365 {lab=vss}
N 2205 365 2230 365 {lab=vss}
N 2200 450 2200 400 {lab=lp_f1}
N 2200 510 2200 530 {lab=vss}
N 2160 480 2140 480 {lab=lp_q}
N 2200 480 2205 480 {lab=vss}
N 2205 480 2205 510 {lab=vss}
N 2205 510 2200 510 {lab=vss}
N 2800 -30 2800 -50 {lab=ln_x}
N 2800 30 2800 80 {lab=neg}
N 2800 80 2840 80 {lab=neg}
N 2760 0 2740 0 {lab=clkd}
N 2800 0 2805 0 {lab=vddd}
N 2805 0 2805 -45 {lab=vddd}
N 2805 -45 2830 -45 {lab=vddd}
N 2800 130 2800 80 {lab=neg}
N 2800 190 2800 210 {lab=ln_x}
N 2760 160 2740 160 {lab=clkb}
N 2800 160 2805 160 {lab=vss}
N 2805 160 2805 205 {lab=vss}
N 2805 205 2830 205 {lab=vss}
N 3250 -30 3250 -50 {lab=vddd}
N 3250 30 3250 80 {lab=ln_q}
N 3250 80 3290 80 {lab=ln_q}
N 3210 0 3190 0 {lab=ln_x}
N 3190 0 3190 80 {lab=ln_x}
N 3190 80 3190 160 {lab=ln_x}
N 3250 0 3255 0 {lab=vddd}
N 3255 0 3255 -30 {lab=vddd}
N 3255 -30 3250 -30 {lab=vddd}
N 3250 130 3250 80 {lab=ln_q}
N 3250 190 3250 210 {lab=vss}
N 3210 160 3190 160 {lab=ln_x}
N 3250 160 3255 160 {lab=vss}
N 3255 160 3255 190 {lab=vss}
N 3255 190 3250 190 {lab=vss}
N 3700 -30 3700 -50 {lab=vddd}
N 3700 30 3700 80 {lab=ln_f2}
N 3700 80 3740 80 {lab=ln_f2}
N 3660 0 3640 0 {lab=ln_q}
N 3700 0 3705 0 {lab=vddd}
N 3705 0 3705 -30 {lab=vddd}
N 3705 -30 3700 -30 {lab=vddd}
N 3700 130 3700 80 {lab=ln_f2}
N 3700 190 3700 240 {lab=ln_x}
N 3700 240 3740 240 {lab=ln_x}
N 3660 160 3640 160 {lab=clkb}
N 3700 160 3705 160 {lab=vddd}
N 3705 160 3705 115 {lab=vddd}
N 3705 115 3730 115 {lab=vddd}
N 3700 290 3700 240 {lab=ln_x}
N 3700 350 3700 400 {lab=ln_f1}
N 3700 400 3740 400 {lab=ln_f1}
N 3660 320 3640 320 {lab=clkd}
N 3700 320 3705 320 {lab=vss}
N 3705 320 3705 365 {lab=vss}
N 3705 365 3730 365 {lab=vss}
N 3700 450 3700 400 {lab=ln_f1}
N 3700 510 3700 530 {lab=vss}
N 3660 480 3640 480 {lab=ln_q}
N 3700 480 3705 480 {lab=vss}
N 3705 480 3705 510 {lab=vss}
N 3705 510 3700 510 {lab=vss}
N 250 870 250 850 {lab=ld_x}
N 250 930 250 980 {lab=dmp}
N 250 980 290 980 {lab=dmp}
N 210 900 190 900 {lab=clkd}
N 250 900 255 900 {lab=vddd}
N 255 900 255 855 {lab=vddd}
N 255 855 280 855 {lab=vddd}
N 250 1030 250 980 {lab=dmp}
N 250 1090 250 1110 {lab=ld_x}
N 210 1060 190 1060 {lab=clkb}
N 250 1060 255 1060 {lab=vss}
N 255 1060 255 1105 {lab=vss}
N 255 1105 280 1105 {lab=vss}
N 700 870 700 850 {lab=vddd}
N 700 930 700 980 {lab=ld_q}
N 700 980 740 980 {lab=ld_q}
N 660 900 640 900 {lab=ld_x}
N 640 900 640 980 {lab=ld_x}
N 640 980 640 1060 {lab=ld_x}
N 700 900 705 900 {lab=vddd}
N 705 900 705 870 {lab=vddd}
N 705 870 700 870 {lab=vddd}
N 700 1030 700 980 {lab=ld_q}
N 700 1090 700 1110 {lab=vss}
N 660 1060 640 1060 {lab=ld_x}
N 700 1060 705 1060 {lab=vss}
N 705 1060 705 1090 {lab=vss}
N 705 1090 700 1090 {lab=vss}
N 1150 870 1150 850 {lab=vddd}
N 1150 930 1150 980 {lab=ld_f2}
N 1150 980 1190 980 {lab=ld_f2}
N 1110 900 1090 900 {lab=ld_q}
N 1150 900 1155 900 {lab=vddd}
N 1155 900 1155 870 {lab=vddd}
N 1155 870 1150 870 {lab=vddd}
N 1150 1030 1150 980 {lab=ld_f2}
N 1150 1090 1150 1140 {lab=ld_x}
N 1150 1140 1190 1140 {lab=ld_x}
N 1110 1060 1090 1060 {lab=clkb}
N 1150 1060 1155 1060 {lab=vddd}
N 1155 1060 1155 1015 {lab=vddd}
N 1155 1015 1180 1015 {lab=vddd}
N 1150 1190 1150 1140 {lab=ld_x}
N 1150 1250 1150 1300 {lab=ld_f1}
N 1150 1300 1190 1300 {lab=ld_f1}
N 1110 1220 1090 1220 {lab=clkd}
N 1150 1220 1155 1220 {lab=vss}
N 1155 1220 1155 1265 {lab=vss}
N 1155 1265 1180 1265 {lab=vss}
N 1150 1350 1150 1300 {lab=ld_f1}
N 1150 1410 1150 1430 {lab=vss}
N 1110 1380 1090 1380 {lab=ld_q}
N 1150 1380 1155 1380 {lab=vss}
N 1155 1380 1155 1410 {lab=vss}
N 1155 1410 1150 1410 {lab=vss}
N 1750 870 1750 850 {lab=vddd}
N 1750 930 1750 980 {lab=act}
N 1750 980 1790 980 {lab=act}
N 1710 900 1690 900 {lab=lp_q}
N 1690 900 1690 980 {lab=lp_q}
N 1690 980 1690 1060 {lab=lp_q}
N 1750 900 1755 900 {lab=vddd}
N 1755 900 1755 870 {lab=vddd}
N 1755 870 1750 870 {lab=vddd}
N 1750 1030 1750 980 {lab=act}
N 1750 1090 1750 1140 {lab=o1}
N 1750 1140 1790 1140 {lab=o1}
N 1710 1060 1690 1060 {lab=lp_q}
N 1750 1060 1755 1060 {lab=vss}
N 1755 1060 1755 1105 {lab=vss}
N 1755 1105 1780 1105 {lab=vss}
N 1750 1190 1750 1140 {lab=o1}
N 1750 1250 1750 1270 {lab=vss}
N 1710 1220 1690 1220 {lab=ln_q}
N 1750 1220 1755 1220 {lab=vss}
N 1755 1220 1755 1250 {lab=vss}
N 1755 1250 1750 1250 {lab=vss}
N 2200 870 2200 850 {lab=vddd}
N 2200 930 2200 950 {lab=act}
N 2160 900 2140 900 {lab=ln_q}
N 2200 900 2205 900 {lab=vddd}
N 2205 900 2205 870 {lab=vddd}
N 2205 870 2200 870 {lab=vddd}
N 2650 870 2650 850 {lab=vddd}
N 2650 930 2650 980 {lab=dn}
N 2650 980 2690 980 {lab=dn}
N 2610 900 2590 900 {lab=ld_q}
N 2590 900 2590 980 {lab=ld_q}
N 2590 980 2590 1060 {lab=ld_q}
N 2650 900 2655 900 {lab=vddd}
N 2655 900 2655 870 {lab=vddd}
N 2655 870 2650 870 {lab=vddd}
N 2650 1030 2650 980 {lab=dn}
N 2650 1090 2650 1140 {lab=a1}
N 2650 1140 2690 1140 {lab=a1}
N 2610 1060 2590 1060 {lab=ld_q}
N 2650 1060 2655 1060 {lab=vss}
N 2655 1060 2655 1105 {lab=vss}
N 2655 1105 2680 1105 {lab=vss}
N 2650 1190 2650 1140 {lab=a1}
N 2650 1250 2650 1270 {lab=vss}
N 2610 1220 2590 1220 {lab=act}
N 2650 1220 2655 1220 {lab=vss}
N 2655 1220 2655 1250 {lab=vss}
N 2655 1250 2650 1250 {lab=vss}
N 3100 870 3100 850 {lab=vddd}
N 3100 930 3100 950 {lab=dn}
N 3060 900 3040 900 {lab=act}
N 3100 900 3105 900 {lab=vddd}
N 3105 900 3105 870 {lab=vddd}
N 3105 870 3100 870 {lab=vddd}
N 3550 870 3550 850 {lab=vddd}
N 3550 930 3550 980 {lab=dmpb}
N 3550 980 3590 980 {lab=dmpb}
N 3510 900 3490 900 {lab=dn}
N 3490 900 3490 980 {lab=dn}
N 3490 980 3490 1060 {lab=dn}
N 3550 900 3555 900 {lab=vddd}
N 3555 900 3555 870 {lab=vddd}
N 3555 870 3550 870 {lab=vddd}
N 3550 1030 3550 980 {lab=dmpb}
N 3550 1090 3550 1110 {lab=vss}
N 3510 1060 3490 1060 {lab=dn}
N 3550 1060 3555 1060 {lab=vss}
N 3555 1060 3555 1090 {lab=vss}
N 3555 1090 3550 1090 {lab=vss}
N 250 1770 250 1750 {lab=vddd}
N 250 1830 250 1880 {lab=plus}
N 250 1880 290 1880 {lab=plus}
N 210 1800 190 1800 {lab=lp_q}
N 190 1800 190 1880 {lab=lp_q}
N 190 1880 190 1960 {lab=lp_q}
N 250 1800 255 1800 {lab=vddd}
N 255 1800 255 1770 {lab=vddd}
N 255 1770 250 1770 {lab=vddd}
N 250 1930 250 1880 {lab=plus}
N 250 1990 250 2010 {lab=vss}
N 210 1960 190 1960 {lab=lp_q}
N 250 1960 255 1960 {lab=vss}
N 255 1960 255 1990 {lab=vss}
N 255 1990 250 1990 {lab=vss}
N 700 1770 700 1750 {lab=vddd}
N 700 1830 700 1880 {lab=minus}
N 700 1880 740 1880 {lab=minus}
N 660 1800 640 1800 {lab=ln_q}
N 640 1800 640 1880 {lab=ln_q}
N 640 1880 640 1960 {lab=ln_q}
N 700 1800 705 1800 {lab=vddd}
N 705 1800 705 1770 {lab=vddd}
N 705 1770 700 1770 {lab=vddd}
N 700 1930 700 1880 {lab=minus}
N 700 1990 700 2010 {lab=vss}
N 660 1960 640 1960 {lab=ln_q}
N 700 1960 705 1960 {lab=vss}
N 705 1960 705 1990 {lab=vss}
N 705 1990 700 1990 {lab=vss}
N 1300 1770 1300 1750 {lab=vddd}
N 1300 1830 1300 1880 {lab=sgn_n}
N 1300 1880 1340 1880 {lab=sgn_n}
N 1260 1800 1240 1800 {lab=lp_q}
N 1240 1800 1240 1880 {lab=lp_q}
N 1240 1880 1240 1960 {lab=lp_q}
N 1300 1800 1305 1800 {lab=vddd}
N 1305 1800 1305 1770 {lab=vddd}
N 1305 1770 1300 1770 {lab=vddd}
N 1300 1930 1300 1880 {lab=sgn_n}
N 1300 1990 1300 2010 {lab=vss}
N 1260 1960 1240 1960 {lab=lp_q}
N 1300 1960 1305 1960 {lab=vss}
N 1305 1960 1305 1990 {lab=vss}
N 1305 1990 1300 1990 {lab=vss}
N 1750 1770 1750 1750 {lab=vddd}
N 1750 1830 1750 1880 {lab=sgn_p}
N 1750 1880 1790 1880 {lab=sgn_p}
N 1710 1800 1690 1800 {lab=ln_q}
N 1690 1800 1690 1880 {lab=ln_q}
N 1690 1880 1690 1960 {lab=ln_q}
N 1750 1800 1755 1800 {lab=vddd}
N 1755 1800 1755 1770 {lab=vddd}
N 1755 1770 1750 1770 {lab=vddd}
N 1750 1930 1750 1880 {lab=sgn_p}
N 1750 1990 1750 2010 {lab=vss}
N 1710 1960 1690 1960 {lab=ln_q}
N 1750 1960 1755 1960 {lab=vss}
N 1755 1960 1755 1990 {lab=vss}
N 1755 1990 1750 1990 {lab=vss}
N 2200 1770 2200 1750 {lab=vddd}
N 2200 1830 2200 1880 {lab=sgn_d}
N 2200 1880 2240 1880 {lab=sgn_d}
N 2160 1800 2140 1800 {lab=dmpb}
N 2140 1800 2140 1880 {lab=dmpb}
N 2140 1880 2140 1960 {lab=dmpb}
N 2200 1800 2205 1800 {lab=vddd}
N 2205 1800 2205 1770 {lab=vddd}
N 2205 1770 2200 1770 {lab=vddd}
N 2200 1930 2200 1880 {lab=sgn_d}
N 2200 1990 2200 2010 {lab=vss}
N 2160 1960 2140 1960 {lab=dmpb}
N 2200 1960 2205 1960 {lab=vss}
N 2205 1960 2205 1990 {lab=vss}
N 2205 1990 2200 1990 {lab=vss}
N 2800 1770 2800 1750 {lab=vddd}
N 2800 1830 2800 1880 {lab=sgp_p}
N 2800 1880 2840 1880 {lab=sgp_p}
N 2760 1800 2740 1800 {lab=plus}
N 2740 1800 2740 1880 {lab=plus}
N 2740 1880 2740 1960 {lab=plus}
N 2800 1800 2805 1800 {lab=vddd}
N 2805 1800 2805 1770 {lab=vddd}
N 2805 1770 2800 1770 {lab=vddd}
N 2800 1930 2800 1880 {lab=sgp_p}
N 2800 1990 2800 2010 {lab=vss}
N 2760 1960 2740 1960 {lab=plus}
N 2800 1960 2805 1960 {lab=vss}
N 2805 1960 2805 1990 {lab=vss}
N 2805 1990 2800 1990 {lab=vss}
N 3250 1770 3250 1750 {lab=vddd}
N 3250 1830 3250 1880 {lab=sgp_n}
N 3250 1880 3290 1880 {lab=sgp_n}
N 3210 1800 3190 1800 {lab=minus}
N 3190 1800 3190 1880 {lab=minus}
N 3190 1880 3190 1960 {lab=minus}
N 3250 1800 3255 1800 {lab=vddd}
N 3255 1800 3255 1770 {lab=vddd}
N 3255 1770 3250 1770 {lab=vddd}
N 3250 1930 3250 1880 {lab=sgp_n}
N 3250 1990 3250 2010 {lab=vss}
N 3210 1960 3190 1960 {lab=minus}
N 3250 1960 3255 1960 {lab=vss}
N 3255 1960 3255 1990 {lab=vss}
N 3255 1990 3250 1990 {lab=vss}
N 3700 1770 3700 1750 {lab=vddd}
N 3700 1830 3700 1880 {lab=sgp_d}
N 3700 1880 3740 1880 {lab=sgp_d}
N 3660 1800 3640 1800 {lab=dn}
N 3640 1800 3640 1880 {lab=dn}
N 3640 1880 3640 1960 {lab=dn}
N 3700 1800 3705 1800 {lab=vddd}
N 3705 1800 3705 1770 {lab=vddd}
N 3705 1770 3700 1770 {lab=vddd}
N 3700 1930 3700 1880 {lab=sgp_d}
N 3700 1990 3700 2010 {lab=vss}
N 3660 1960 3640 1960 {lab=dn}
N 3700 1960 3705 1960 {lab=vss}
N 3705 1960 3705 1990 {lab=vss}
N 3705 1990 3700 1990 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 160 0 0 {name=Mci1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 0 0 0 {name=Mci1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 160 0 0 {name=Mci2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=Mci2p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 160 0 0 {name=Mlp1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=Mlp2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 160 0 0 {name=Mlp3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 0 0 0 {name=Mlp4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 480 0 0 {name=Mlp5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 320 0 0 {name=Mlp6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 0 {name=Mlp7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 160 0 0 {name=Mlp8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 160 0 0 {name=Mln1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 0 0 0 {name=Mln2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 160 0 0 {name=Mln3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3230 0 0 0 {name=Mln4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 480 0 0 {name=Mln5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 320 0 0 {name=Mln6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 0 0 0 {name=Mln7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 160 0 0 {name=Mln8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1060 0 0 {name=Mld1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 900 0 0 {name=Mld2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1060 0 0 {name=Mld3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 900 0 0 {name=Mld4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 1380 0 0 {name=Mld5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 1220 0 0 {name=Mld6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 900 0 0 {name=Mld7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 1060 0 0 {name=Mld8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 1060 0 0 {name=Mo1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 1220 0 0 {name=Mo2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 900 0 0 {name=Mo1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 900 0 0 {name=Mo2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 1060 0 0 {name=Ma1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 1220 0 0 {name=Ma2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2630 900 0 0 {name=Ma1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 900 0 0 {name=Ma2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3530 1060 0 0 {name=Mdi1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3530 900 0 0 {name=Mdi1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 1960 0 0 {name=Mpi1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 1800 0 0 {name=Mpi1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1960 0 0 {name=Mni1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1800 0 0 {name=Mni1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1960 0 0 {name=Mgnn1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1800 0 0 {name=Mgnn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 1960 0 0 {name=Mgnp1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 1800 0 0 {name=Mgnp2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1960 0 0 {name=Mgnd1
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1800 0 0 {name=Mgnd2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1960 0 0 {name=Mgpp1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 1800 0 0 {name=Mgpp2
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 1960 0 0 {name=Mgpn1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3230 1800 0 0 {name=Mgpn2
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1960 0 0 {name=Mgpd1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1800 0 0 {name=Mgpd2
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 250 -50 0 0 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 290 80 0 1 {name=l16 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 190 80 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 250 210 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -50 0 0 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 80 0 1 {name=l20 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 640 80 0 0 {name=l21 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 700 210 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -50 0 0 {name=l23 sig_type=std_logic lab=lp_x}
C {lab_pin.sym} 1340 80 0 1 {name=l24 sig_type=std_logic lab=pos}
C {lab_pin.sym} 1240 0 0 0 {name=l25 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1330 -45 0 1 {name=l26 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1300 210 0 0 {name=l27 sig_type=std_logic lab=lp_x}
C {lab_pin.sym} 1240 160 0 0 {name=l28 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1330 205 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1750 -50 0 0 {name=l30 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1790 80 0 1 {name=l31 sig_type=std_logic lab=lp_q}
C {lab_pin.sym} 1690 80 0 0 {name=l32 sig_type=std_logic lab=lp_x}
C {lab_pin.sym} 1750 210 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -50 0 0 {name=l34 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2240 80 0 1 {name=l35 sig_type=std_logic lab=lp_f2}
C {lab_pin.sym} 2140 0 0 0 {name=l36 sig_type=std_logic lab=lp_q}
C {lab_pin.sym} 2240 240 0 1 {name=l37 sig_type=std_logic lab=lp_x}
C {lab_pin.sym} 2140 160 0 0 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2230 115 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2240 400 0 1 {name=l40 sig_type=std_logic lab=lp_f1}
C {lab_pin.sym} 2140 320 0 0 {name=l41 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 2230 365 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 530 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 480 0 0 {name=l44 sig_type=std_logic lab=lp_q}
C {lab_pin.sym} 2800 -50 0 0 {name=l45 sig_type=std_logic lab=ln_x}
C {lab_pin.sym} 2840 80 0 1 {name=l46 sig_type=std_logic lab=neg}
C {lab_pin.sym} 2740 0 0 0 {name=l47 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 2830 -45 0 1 {name=l48 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2800 210 0 0 {name=l49 sig_type=std_logic lab=ln_x}
C {lab_pin.sym} 2740 160 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2830 205 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3250 -50 0 0 {name=l52 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3290 80 0 1 {name=l53 sig_type=std_logic lab=ln_q}
C {lab_pin.sym} 3190 80 0 0 {name=l54 sig_type=std_logic lab=ln_x}
C {lab_pin.sym} 3250 210 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 -50 0 0 {name=l56 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3740 80 0 1 {name=l57 sig_type=std_logic lab=ln_f2}
C {lab_pin.sym} 3640 0 0 0 {name=l58 sig_type=std_logic lab=ln_q}
C {lab_pin.sym} 3740 240 0 1 {name=l59 sig_type=std_logic lab=ln_x}
C {lab_pin.sym} 3640 160 0 0 {name=l60 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3730 115 0 1 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3740 400 0 1 {name=l62 sig_type=std_logic lab=ln_f1}
C {lab_pin.sym} 3640 320 0 0 {name=l63 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 3730 365 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 530 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 480 0 0 {name=l66 sig_type=std_logic lab=ln_q}
C {lab_pin.sym} 250 850 0 0 {name=l67 sig_type=std_logic lab=ld_x}
C {lab_pin.sym} 290 980 0 1 {name=l68 sig_type=std_logic lab=dmp}
C {lab_pin.sym} 190 900 0 0 {name=l69 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 280 855 0 1 {name=l70 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 250 1110 0 0 {name=l71 sig_type=std_logic lab=ld_x}
C {lab_pin.sym} 190 1060 0 0 {name=l72 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 1105 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 850 0 0 {name=l74 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 980 0 1 {name=l75 sig_type=std_logic lab=ld_q}
C {lab_pin.sym} 640 980 0 0 {name=l76 sig_type=std_logic lab=ld_x}
C {lab_pin.sym} 700 1110 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 850 0 0 {name=l78 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1190 980 0 1 {name=l79 sig_type=std_logic lab=ld_f2}
C {lab_pin.sym} 1090 900 0 0 {name=l80 sig_type=std_logic lab=ld_q}
C {lab_pin.sym} 1190 1140 0 1 {name=l81 sig_type=std_logic lab=ld_x}
C {lab_pin.sym} 1090 1060 0 0 {name=l82 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1180 1015 0 1 {name=l83 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1190 1300 0 1 {name=l84 sig_type=std_logic lab=ld_f1}
C {lab_pin.sym} 1090 1220 0 0 {name=l85 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1180 1265 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 1430 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 1380 0 0 {name=l88 sig_type=std_logic lab=ld_q}
C {lab_pin.sym} 1750 850 0 0 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1790 980 0 1 {name=l90 sig_type=std_logic lab=act}
C {lab_pin.sym} 1690 980 0 0 {name=l91 sig_type=std_logic lab=lp_q}
C {lab_pin.sym} 1790 1140 0 1 {name=l92 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1780 1105 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1750 1270 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1690 1220 0 0 {name=l95 sig_type=std_logic lab=ln_q}
C {lab_pin.sym} 2200 850 0 0 {name=l96 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2200 950 0 0 {name=l97 sig_type=std_logic lab=act}
C {lab_pin.sym} 2140 900 0 0 {name=l98 sig_type=std_logic lab=ln_q}
C {lab_pin.sym} 2650 850 0 0 {name=l99 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2690 980 0 1 {name=l100 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2590 980 0 0 {name=l101 sig_type=std_logic lab=ld_q}
C {lab_pin.sym} 2690 1140 0 1 {name=l102 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2680 1105 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 1270 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2590 1220 0 0 {name=l105 sig_type=std_logic lab=act}
C {lab_pin.sym} 3100 850 0 0 {name=l106 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3100 950 0 0 {name=l107 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3040 900 0 0 {name=l108 sig_type=std_logic lab=act}
C {lab_pin.sym} 3550 850 0 0 {name=l109 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3590 980 0 1 {name=l110 sig_type=std_logic lab=dmpb}
C {lab_pin.sym} 3490 980 0 0 {name=l111 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3550 1110 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 1750 0 0 {name=l113 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 290 1880 0 1 {name=l114 sig_type=std_logic lab=plus}
C {lab_pin.sym} 190 1880 0 0 {name=l115 sig_type=std_logic lab=lp_q}
C {lab_pin.sym} 250 2010 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1750 0 0 {name=l117 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 1880 0 1 {name=l118 sig_type=std_logic lab=minus}
C {lab_pin.sym} 640 1880 0 0 {name=l119 sig_type=std_logic lab=ln_q}
C {lab_pin.sym} 700 2010 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1750 0 0 {name=l121 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1340 1880 0 1 {name=l122 sig_type=std_logic lab=sgn_n}
C {lab_pin.sym} 1240 1880 0 0 {name=l123 sig_type=std_logic lab=lp_q}
C {lab_pin.sym} 1300 2010 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1750 1750 0 0 {name=l125 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1790 1880 0 1 {name=l126 sig_type=std_logic lab=sgn_p}
C {lab_pin.sym} 1690 1880 0 0 {name=l127 sig_type=std_logic lab=ln_q}
C {lab_pin.sym} 1750 2010 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1750 0 0 {name=l129 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2240 1880 0 1 {name=l130 sig_type=std_logic lab=sgn_d}
C {lab_pin.sym} 2140 1880 0 0 {name=l131 sig_type=std_logic lab=dmpb}
C {lab_pin.sym} 2200 2010 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 1750 0 0 {name=l133 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2840 1880 0 1 {name=l134 sig_type=std_logic lab=sgp_p}
C {lab_pin.sym} 2740 1880 0 0 {name=l135 sig_type=std_logic lab=plus}
C {lab_pin.sym} 2800 2010 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3250 1750 0 0 {name=l137 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3290 1880 0 1 {name=l138 sig_type=std_logic lab=sgp_n}
C {lab_pin.sym} 3190 1880 0 0 {name=l139 sig_type=std_logic lab=minus}
C {lab_pin.sym} 3250 2010 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 1750 0 0 {name=l141 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3740 1880 0 1 {name=l142 sig_type=std_logic lab=sgp_d}
C {lab_pin.sym} 3640 1880 0 0 {name=l143 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3700 2010 0 0 {name=l144 sig_type=std_logic lab=vss}
