* nictri_array

.subckt nictri_array vdda vddd vss clk
+ pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 pos12 pos13 pos14 pos15
+ neg0 neg1 neg2 neg3 neg4 neg5 neg6 neg7 neg8 neg9 neg10 neg11 neg12 neg13 neg14 neg15
+ dmp0 dmp1 dmp2 dmp3 dmp4 dmp5 dmp6 dmp7 dmp8 dmp9 dmp10 dmp11 dmp12 dmp13 dmp14 dmp15
+ vbn vbp ibnc ibpc vdump outp outn

* clock spine
* One buffer tree drives every strip through branches of equal length, so the
* slices switch together on the falling edge.
Xclk0 clk_a clk vddd vss sg13g2_buf_4
Xclk1 clk_s clk_a vddd vss sg13g2_buf_16
XCclk clk_s vss cparasitic C=140f $ 300 um trunk and 16 equal 20 um taps

* cascode bias at both ends
Xbias0 vdda vss ibnc ibpc vbnc vbpc nictri_casbias
Xbias1 vdda vss ibnc ibpc vbnc vbpc nictri_casbias

* dummy strips at both ends
* Copies of a slice's source, switch and cascode devices with every terminal on
* its rail: the end slices see the same neighbours as the inner ones, and no
* dummy node floats.
Xdummy0 vdda vss nictri_dummy
Xdummy1 vdda vss nictri_dummy

* slices
Xslice0 vdda vddd vss clk_s pos0 neg0 dmp0 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice1 vdda vddd vss clk_s pos1 neg1 dmp1 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice2 vdda vddd vss clk_s pos2 neg2 dmp2 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice3 vdda vddd vss clk_s pos3 neg3 dmp3 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice4 vdda vddd vss clk_s pos4 neg4 dmp4 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice5 vdda vddd vss clk_s pos5 neg5 dmp5 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice6 vdda vddd vss clk_s pos6 neg6 dmp6 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice7 vdda vddd vss clk_s pos7 neg7 dmp7 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice8 vdda vddd vss clk_s pos8 neg8 dmp8 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice9 vdda vddd vss clk_s pos9 neg9 dmp9 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice10 vdda vddd vss clk_s pos10 neg10 dmp10 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice11 vdda vddd vss clk_s pos11 neg11 dmp11 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice12 vdda vddd vss clk_s pos12 neg12 dmp12 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice13 vdda vddd vss clk_s pos13 neg13 dmp13 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice14 vdda vddd vss clk_s pos14 neg14 dmp14 vbn vbp vbnc vbpc vdump outp outn nictri_slice
Xslice15 vdda vddd vss clk_s pos15 neg15 dmp15 vbn vbp vbnc vbpc vdump outp outn nictri_slice

* estimated wire loads
XCoutp outp vss cparasitic C=150f $ mirrored output bus, 400 um
XCoutn outn vss cparasitic C=150f $ mirrored output bus, 400 um
XCvdump vdump vss cparasitic C=100f $ dump bus
XCvbnc vbnc vss cparasitic C=60f $ cascode bias rail
XCvbpc vbpc vss cparasitic C=60f $ cascode bias rail
.ends
