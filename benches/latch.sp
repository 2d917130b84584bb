Nictri slice latch closing bench

.param vdd=1.2 vddd=1.2

* supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* source and sink bias from the slice's own devices at 75 uA
Ibn vdda vbn 75u
XMbn vbn vbn 0 0 sg13_lv_nmos w=200u l=7u ng=20 m=1
Ibp vbp 0 75u
XMbp vbp vbp vdda vdda sg13_lv_pmos w=210u l=1.05u ng=14 m=1
Cbn vbn 0 5p
Cbp vbp vdda 5p

* cascode bias currents, as the global bias delivers them at tt
Iibnc vdda ibnc 216u
Iibpc ibpc 0 212u

* outputs into the receiver's 50 ohm at 600 mV, vdump held by a 50 ohm source
Vop op_ref 0 0.6
Von on_ref 0 0.6
Vdump dump_ref 0 0.6
Rop op_ref outp 50
Ron on_ref outn 50
Rdump dump_ref vdump 50

* 100 MHz clock with 50 ps edges through 50 ohm, rising at 10 ns and 20 ns
Vclk clk_drive 0 pulse({vddd} 0 5n 50p 50p 4.95n 10n)
Rclk clk_drive clk 50

* every slice from -1 to +1 and back at each falling edge
* The controls change 0.5 ns after each rising edge, while the slice latches are closed.
Vpos pos_drive 0 pulse(0 {vddd} 10.5n 100p 100p 9.9n 20n)
Vneg neg_drive 0 pulse({vddd} 0 10.5n 100p 100p 9.9n 20n)
Rpos0 pos_drive pos0 500
Rneg0 neg_drive neg0 500
Rdmp0 0 dmp0 500
Rpos1 pos_drive pos1 500
Rneg1 neg_drive neg1 500
Rdmp1 0 dmp1 500
Rpos2 pos_drive pos2 500
Rneg2 neg_drive neg2 500
Rdmp2 0 dmp2 500
Rpos3 pos_drive pos3 500
Rneg3 neg_drive neg3 500
Rdmp3 0 dmp3 500
Rpos4 pos_drive pos4 500
Rneg4 neg_drive neg4 500
Rdmp4 0 dmp4 500
Rpos5 pos_drive pos5 500
Rneg5 neg_drive neg5 500
Rdmp5 0 dmp5 500
Rpos6 pos_drive pos6 500
Rneg6 neg_drive neg6 500
Rdmp6 0 dmp6 500
Rpos7 pos_drive pos7 500
Rneg7 neg_drive neg7 500
Rdmp7 0 dmp7 500
Rpos8 pos_drive pos8 500
Rneg8 neg_drive neg8 500
Rdmp8 0 dmp8 500
Rpos9 pos_drive pos9 500
Rneg9 neg_drive neg9 500
Rdmp9 0 dmp9 500
Rpos10 pos_drive pos10 500
Rneg10 neg_drive neg10 500
Rdmp10 0 dmp10 500
Rpos11 pos_drive pos11 500
Rneg11 neg_drive neg11 500
Rdmp11 0 dmp11 500
Rpos12 pos_drive pos12 500
Rneg12 neg_drive neg12 500
Rdmp12 0 dmp12 500
Rpos13 pos_drive pos13 500
Rneg13 neg_drive neg13 500
Rdmp13 0 dmp13 500
Rpos14 pos_drive pos14 500
Rneg14 neg_drive neg14 500
Rdmp14 0 dmp14 500
Rpos15 pos_drive pos15 500
Rneg15 neg_drive neg15 500
Rdmp15 0 dmp15 500

Xdut vdda vddd 0 clk
+ pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 pos12 pos13 pos14 pos15
+ neg0 neg1 neg2 neg3 neg4 neg5 neg6 neg7 neg8 neg9 neg10 neg11 neg12 neg13 neg14 neg15
+ dmp0 dmp1 dmp2 dmp3 dmp4 dmp5 dmp6 dmp7 dmp8 dmp9 dmp10 dmp11 dmp12 dmp13 dmp14 dmp15
+ vbn vbp ibnc ibpc vdump outp outn nictri_array

.options klu method=gear reltol=1e-4
.tran 5p 26n 0 10p
.control
save v(clk)
* latch clocks of every slice
save v(xdut.xslice0.xctrl.clkb) v(xdut.xslice0.xctrl.clkd) v(xdut.xslice1.xctrl.clkb) v(xdut.xslice1.xctrl.clkd) v(xdut.xslice2.xctrl.clkb) v(xdut.xslice2.xctrl.clkd) v(xdut.xslice3.xctrl.clkb) v(xdut.xslice3.xctrl.clkd) v(xdut.xslice4.xctrl.clkb) v(xdut.xslice4.xctrl.clkd) v(xdut.xslice5.xctrl.clkb) v(xdut.xslice5.xctrl.clkd) v(xdut.xslice6.xctrl.clkb) v(xdut.xslice6.xctrl.clkd) v(xdut.xslice7.xctrl.clkb) v(xdut.xslice7.xctrl.clkd) v(xdut.xslice8.xctrl.clkb) v(xdut.xslice8.xctrl.clkd) v(xdut.xslice9.xctrl.clkb) v(xdut.xslice9.xctrl.clkd) v(xdut.xslice10.xctrl.clkb) v(xdut.xslice10.xctrl.clkd) v(xdut.xslice11.xctrl.clkb) v(xdut.xslice11.xctrl.clkd) v(xdut.xslice12.xctrl.clkb) v(xdut.xslice12.xctrl.clkd) v(xdut.xslice13.xctrl.clkb) v(xdut.xslice13.xctrl.clkd) v(xdut.xslice14.xctrl.clkb) v(xdut.xslice14.xctrl.clkd) v(xdut.xslice15.xctrl.clkb) v(xdut.xslice15.xctrl.clkd)
run
let clk_pin = v(clk)
let clkb0 = v(xdut.xslice0.xctrl.clkb)
let clkd0 = v(xdut.xslice0.xctrl.clkd)
let clkb1 = v(xdut.xslice1.xctrl.clkb)
let clkd1 = v(xdut.xslice1.xctrl.clkd)
let clkb2 = v(xdut.xslice2.xctrl.clkb)
let clkd2 = v(xdut.xslice2.xctrl.clkd)
let clkb3 = v(xdut.xslice3.xctrl.clkb)
let clkd3 = v(xdut.xslice3.xctrl.clkd)
let clkb4 = v(xdut.xslice4.xctrl.clkb)
let clkd4 = v(xdut.xslice4.xctrl.clkd)
let clkb5 = v(xdut.xslice5.xctrl.clkb)
let clkd5 = v(xdut.xslice5.xctrl.clkd)
let clkb6 = v(xdut.xslice6.xctrl.clkb)
let clkd6 = v(xdut.xslice6.xctrl.clkd)
let clkb7 = v(xdut.xslice7.xctrl.clkb)
let clkd7 = v(xdut.xslice7.xctrl.clkd)
let clkb8 = v(xdut.xslice8.xctrl.clkb)
let clkd8 = v(xdut.xslice8.xctrl.clkd)
let clkb9 = v(xdut.xslice9.xctrl.clkb)
let clkd9 = v(xdut.xslice9.xctrl.clkd)
let clkb10 = v(xdut.xslice10.xctrl.clkb)
let clkd10 = v(xdut.xslice10.xctrl.clkd)
let clkb11 = v(xdut.xslice11.xctrl.clkb)
let clkd11 = v(xdut.xslice11.xctrl.clkd)
let clkb12 = v(xdut.xslice12.xctrl.clkb)
let clkd12 = v(xdut.xslice12.xctrl.clkd)
let clkb13 = v(xdut.xslice13.xctrl.clkb)
let clkd13 = v(xdut.xslice13.xctrl.clkd)
let clkb14 = v(xdut.xslice14.xctrl.clkb)
let clkd14 = v(xdut.xslice14.xctrl.clkd)
let clkb15 = v(xdut.xslice15.xctrl.clkb)
let clkd15 = v(xdut.xslice15.xctrl.clkd)
set wr_singlescale
set wr_vecnames
wrdata latch.txt clk_pin clkb0 clkd0 clkb1 clkd1 clkb2 clkd2 clkb3 clkd3 clkb4 clkd4 clkb5 clkd5 clkb6 clkd6 clkb7 clkd7 clkb8 clkd8 clkb9 clkd9 clkb10 clkd10 clkb11 clkd11 clkb12 clkd12 clkb13 clkd13 clkb14 clkd14 clkb15 clkd15
.endc
.end
