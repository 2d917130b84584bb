Nictri idle slice bench

.include ../spice/nictri_slice.spice

.param vdd=1.2 vddd=1.2

* supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* bias chain from the reference at trim code 8
Iref 0 iref 25u
Rref iref 0 1meg
Xreference vdda 0 iref 0 0 0 vdda imn nictri_refmirror
Xbias vdda 0 imn vbn vbp ibnc ibpc nictri_gbias
Xcascode vdda 0 ibnc ibpc vbnc vbpc nictri_casbias
Xdump vdda 0 vdump nictri_dumpbias

* one slice with pos, neg and dmp all low and the clock low
* The supplies of its stacks pass through sense sources.
Vclk clk_drive 0 0
Rclk clk_drive clk 100
Rpos pos 0 500
Rneg neg 0 500
Rdmp dmp 0 500
Vsense_a vdda slice_vdda 0
Vsense_s slice_vss 0 0
Xslice slice_vdda vddd slice_vss clk pos neg dmp vbn vbp vbnc vbpc vdump outp outn nictri_slice

* outputs held at 600 mV through 50 ohm
Vsense_p outp load_p 0
Rload_p load_p vcm 50
Vsense_n outn load_n 0
Rload_n load_n vcm 50
Vcm vcm 0 0.6

.control
option reltol=1e-5 rshunt=1e9 klu
op
let source_ua = i(vsense_a) * 1e6
let sink_ua = i(vsense_s) * 1e6
let output_ua = max(abs(i(vsense_p)), abs(i(vsense_n))) * 1e6
let dump_ua = min(source_ua, sink_ua)
print source_ua sink_ua output_ua dump_ua
.endc
.end
