* Nictri one-slice fixture
* The including deck drives clk, pos, neg and dmp, and sets trim_setting,
* vout_p and vout_n.

* supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* reference through its 1 Mohm shunt
Iref 0 iref 25u
Rref iref 0 1meg

* trim bits of trim_setting, each through 500 ohm
Vtrim0 trim_bit0 0 {vdd * (floor(trim_setting) - 2 * floor(trim_setting / 2))}
Rtrim0 trim_bit0 trim0 500
Vtrim1 trim_bit1 0 {vdd * (floor(trim_setting / 2) - 2 * floor(trim_setting / 4))}
Rtrim1 trim_bit1 trim1 500
Vtrim2 trim_bit2 0 {vdd * (floor(trim_setting / 4) - 2 * floor(trim_setting / 8))}
Rtrim2 trim_bit2 trim2 500
Vtrim3 trim_bit3 0 {vdd * (floor(trim_setting / 8) - 2 * floor(trim_setting / 16))}
Rtrim3 trim_bit3 trim3 500

* bias blocks as the macro and the array place them
* Two cascode bias cells share ibnc and ibpc, as at the array's two ends.
Xreference vdda 0 iref trim0 trim1 trim2 trim3 imn nictri_refmirror
Xbias vdda 0 imn vbn vbp ibnc ibpc nictri_gbias
Xdump vdda 0 vdump nictri_dumpbias
Xcascode0 vdda 0 ibnc ibpc vbnc vbpc nictri_casbias
Xcascode1 vdda 0 ibnc ibpc vbnc vbpc nictri_casbias

* slice
Xslice vdda vddd 0 clk pos neg dmp vbn vbp vbnc vbpc vdump outp outn nictri_slice

* outputs held at vout_p and vout_n through 50 ohm
Vop op_ref 0 {vout_p}
Rop op_ref outp 50
Von on_ref 0 {vout_n}
Ron on_ref outn 50
