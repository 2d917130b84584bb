* Nictri macro fixture, shared by the DC and transient benches
* The including fixture drives clk, trim_code and the slice controls.

* supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* reference through its 1 Mohm shunt
Iref 0 iref 25u
Rref iref 0 1meg

* trim bits from the code on node trim_code, each through 500 ohm
* At an integer code each bit sits at a rail. Between two codes the bits move
* linearly from one code's bits to the next, over the middle 80% of the step,
* so that a DC sweep in steps of 0.2 carries each solution to the next.
.func nictri_ramp(x) {min(max((x - 0.1) / 0.8, 0), 1)}
.func nictri_bit(k, n) {floor(k / n) - 2 * floor(k / (2 * n))}
.func nictri_trim(t, n) {nictri_bit(floor(t), n) * (1 - nictri_ramp(t - floor(t))) + nictri_bit(floor(t) + 1, n) * nictri_ramp(t - floor(t))}
Btrim0 trim_bit0 0 V={vdd}*nictri_trim(v(trim_code), 1)
Rtrim0 trim_bit0 trim0 500
Btrim1 trim_bit1 0 V={vdd}*nictri_trim(v(trim_code), 2)
Rtrim1 trim_bit1 trim1 500
Btrim2 trim_bit2 0 V={vdd}*nictri_trim(v(trim_code), 4)
Rtrim2 trim_bit2 trim2 500
Btrim3 trim_bit3 0 V={vdd}*nictri_trim(v(trim_code), 8)
Rtrim3 trim_bit3 trim3 500

* macro
Xdut vdda vddd 0 clk iref trim0 trim1 trim2 trim3
+ pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 pos12 pos13 pos14 pos15
+ neg0 neg1 neg2 neg3 neg4 neg5 neg6 neg7 neg8 neg9 neg10 neg11 neg12 neg13 neg14 neg15
+ dmp0 dmp1 dmp2 dmp3 dmp4 dmp5 dmp6 dmp7 dmp8 dmp9 dmp10 dmp11 dmp12 dmp13 dmp14 dmp15
+ outp outn nictri

* outputs held at 600 mV through the receiver's 50 ohm, each with its own source for the AC benches
Vsense_p outp load_p 0
Rload_p load_p vcm_p 50
Vcm_p vcm_p 0 0.6
Vsense_n outn load_n 0
Rload_n load_n vcm_n 50
Vcm_n vcm_n 0 0.6

* start each booster loop near its level
* The array's 32 booster loops do not find their operating point from zero, so every
* common node, rail and fold node is set near its level as a fraction of vdd.
.nodeset v(xdut.xarray.xslice0.ps)={0.814*vdd} v(xdut.xarray.xslice0.ns)={0.22*vdd} v(xdut.xarray.xslice0.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice0.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice0.fp)={vdd-0.33} v(xdut.xarray.xslice0.fn)=0.31
.nodeset v(xdut.xarray.xslice1.ps)={0.814*vdd} v(xdut.xarray.xslice1.ns)={0.22*vdd} v(xdut.xarray.xslice1.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice1.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice1.fp)={vdd-0.33} v(xdut.xarray.xslice1.fn)=0.31
.nodeset v(xdut.xarray.xslice2.ps)={0.814*vdd} v(xdut.xarray.xslice2.ns)={0.22*vdd} v(xdut.xarray.xslice2.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice2.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice2.fp)={vdd-0.33} v(xdut.xarray.xslice2.fn)=0.31
.nodeset v(xdut.xarray.xslice3.ps)={0.814*vdd} v(xdut.xarray.xslice3.ns)={0.22*vdd} v(xdut.xarray.xslice3.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice3.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice3.fp)={vdd-0.33} v(xdut.xarray.xslice3.fn)=0.31
.nodeset v(xdut.xarray.xslice4.ps)={0.814*vdd} v(xdut.xarray.xslice4.ns)={0.22*vdd} v(xdut.xarray.xslice4.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice4.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice4.fp)={vdd-0.33} v(xdut.xarray.xslice4.fn)=0.31
.nodeset v(xdut.xarray.xslice5.ps)={0.814*vdd} v(xdut.xarray.xslice5.ns)={0.22*vdd} v(xdut.xarray.xslice5.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice5.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice5.fp)={vdd-0.33} v(xdut.xarray.xslice5.fn)=0.31
.nodeset v(xdut.xarray.xslice6.ps)={0.814*vdd} v(xdut.xarray.xslice6.ns)={0.22*vdd} v(xdut.xarray.xslice6.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice6.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice6.fp)={vdd-0.33} v(xdut.xarray.xslice6.fn)=0.31
.nodeset v(xdut.xarray.xslice7.ps)={0.814*vdd} v(xdut.xarray.xslice7.ns)={0.22*vdd} v(xdut.xarray.xslice7.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice7.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice7.fp)={vdd-0.33} v(xdut.xarray.xslice7.fn)=0.31
.nodeset v(xdut.xarray.xslice8.ps)={0.814*vdd} v(xdut.xarray.xslice8.ns)={0.22*vdd} v(xdut.xarray.xslice8.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice8.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice8.fp)={vdd-0.33} v(xdut.xarray.xslice8.fn)=0.31
.nodeset v(xdut.xarray.xslice9.ps)={0.814*vdd} v(xdut.xarray.xslice9.ns)={0.22*vdd} v(xdut.xarray.xslice9.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice9.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice9.fp)={vdd-0.33} v(xdut.xarray.xslice9.fn)=0.31
.nodeset v(xdut.xarray.xslice10.ps)={0.814*vdd} v(xdut.xarray.xslice10.ns)={0.22*vdd} v(xdut.xarray.xslice10.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice10.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice10.fp)={vdd-0.33} v(xdut.xarray.xslice10.fn)=0.31
.nodeset v(xdut.xarray.xslice11.ps)={0.814*vdd} v(xdut.xarray.xslice11.ns)={0.22*vdd} v(xdut.xarray.xslice11.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice11.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice11.fp)={vdd-0.33} v(xdut.xarray.xslice11.fn)=0.31
.nodeset v(xdut.xarray.xslice12.ps)={0.814*vdd} v(xdut.xarray.xslice12.ns)={0.22*vdd} v(xdut.xarray.xslice12.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice12.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice12.fp)={vdd-0.33} v(xdut.xarray.xslice12.fn)=0.31
.nodeset v(xdut.xarray.xslice13.ps)={0.814*vdd} v(xdut.xarray.xslice13.ns)={0.22*vdd} v(xdut.xarray.xslice13.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice13.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice13.fp)={vdd-0.33} v(xdut.xarray.xslice13.fn)=0.31
.nodeset v(xdut.xarray.xslice14.ps)={0.814*vdd} v(xdut.xarray.xslice14.ns)={0.22*vdd} v(xdut.xarray.xslice14.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice14.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice14.fp)={vdd-0.33} v(xdut.xarray.xslice14.fn)=0.31
.nodeset v(xdut.xarray.xslice15.ps)={0.814*vdd} v(xdut.xarray.xslice15.ns)={0.22*vdd} v(xdut.xarray.xslice15.rp)={0.814*vdd-0.48} v(xdut.xarray.xslice15.rn)={0.22*vdd+0.4} v(xdut.xarray.xslice15.fp)={vdd-0.33} v(xdut.xarray.xslice15.fn)=0.31
.nodeset v(xdut.xarray.xp)={0.814*vdd-0.4} v(xdut.xarray.zn)={0.22*vdd+0.42}
