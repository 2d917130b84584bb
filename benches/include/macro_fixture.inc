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
