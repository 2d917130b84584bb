Nictri decoder-driven transient

.include $ROOT/benches/include/tran_fixture.inc

* decoder as RTL
.include $ROOT/benches/decoder_cosim.inc
Xdecoder vddd 0 clk rst_n code0 code1 code2 code3 code4 code5
+ pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 pos8 pos9 pos10 pos11 pos12 pos13 pos14 pos15
+ neg0 neg1 neg2 neg3 neg4 neg5 neg6 neg7 neg8 neg9 neg10 neg11 neg12 neg13 neg14 neg15
+ dmp0 dmp1 dmp2 dmp3 dmp4 dmp5 dmp6 dmp7 dmp8 dmp9 dmp10 dmp11 dmp12 dmp13 dmp14 dmp15
+ ovr nictri_decoder_rtl vddd={vddd}
Cload_ovr ovr 0 20f

.options klu method=gear reltol=1e-4 rshunt=1e9
* The runner sets the largest time step, tmax. At 0.2 ns it moved the sampled
* levels by under 0.01 LSB against a 20 ps step, and the transient took 7.5
* minutes against 13 (function bench at tt, schematic netlists). The settling
* time moved by 21 to 28 ps, so the settling bench runs at 20 ps.
.tran 0.2n {tstop} 0 {tmax}
.control
save i(vsense_p) i(vsense_n) v(xdut.xarray.clk_s) v(xdut.vdump)
run
let idiff = i(vsense_p) - i(vsense_n)
let clk_array = v(xdut.xarray.clk_s)
let vdump = v(xdut.vdump)
set wr_singlescale
set wr_vecnames
wrdata wave.txt idiff clk_array vdump
.endc
.end
