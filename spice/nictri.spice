* nictri

.subckt nictri vdda vddd vss clk iref trim0 trim1 trim2 trim3
+ pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 pos12 pos13 pos14 pos15
+ neg0 neg1 neg2 neg3 neg4 neg5 neg6 neg7 neg8 neg9 neg10 neg11 neg12 neg13 neg14 neg15
+ dmp0 dmp1 dmp2 dmp3 dmp4 dmp5 dmp6 dmp7 dmp8 dmp9 dmp10 dmp11 dmp12 dmp13 dmp14 dmp15
+ outp outn

* bias
Xreference vdda vss iref trim0 trim1 trim2 trim3 imn nictri_refmirror
Xbias vdda vss imn vbn vbp ibnc ibpc nictri_gbias
Xdump vdda vss vdump nictri_dumpbias

* slice array
Xarray vdda vddd vss clk
+ pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 pos12 pos13 pos14 pos15
+ neg0 neg1 neg2 neg3 neg4 neg5 neg6 neg7 neg8 neg9 neg10 neg11 neg12 neg13 neg14 neg15
+ dmp0 dmp1 dmp2 dmp3 dmp4 dmp5 dmp6 dmp7 dmp8 dmp9 dmp10 dmp11 dmp12 dmp13 dmp14 dmp15
+ vbn vbp ibnc ibpc vdump outp outn nictri_array
.ends
