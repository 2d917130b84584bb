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
* switch gates of every slice, for the skew
save v(xdut.xarray.xslice0.sgp_p) v(xdut.xarray.xslice1.sgp_p) v(xdut.xarray.xslice2.sgp_p) v(xdut.xarray.xslice3.sgp_p)
save v(xdut.xarray.xslice4.sgp_p) v(xdut.xarray.xslice5.sgp_p) v(xdut.xarray.xslice6.sgp_p) v(xdut.xarray.xslice7.sgp_p)
save v(xdut.xarray.xslice8.sgp_p) v(xdut.xarray.xslice9.sgp_p) v(xdut.xarray.xslice10.sgp_p) v(xdut.xarray.xslice11.sgp_p)
save v(xdut.xarray.xslice12.sgp_p) v(xdut.xarray.xslice13.sgp_p) v(xdut.xarray.xslice14.sgp_p) v(xdut.xarray.xslice15.sgp_p)
save v(xdut.xarray.xslice0.sgn_n) v(xdut.xarray.xslice1.sgn_n) v(xdut.xarray.xslice2.sgn_n) v(xdut.xarray.xslice3.sgn_n)
save v(xdut.xarray.xslice4.sgn_n) v(xdut.xarray.xslice5.sgn_n) v(xdut.xarray.xslice6.sgn_n) v(xdut.xarray.xslice7.sgn_n)
save v(xdut.xarray.xslice8.sgn_n) v(xdut.xarray.xslice9.sgn_n) v(xdut.xarray.xslice10.sgn_n) v(xdut.xarray.xslice11.sgn_n)
save v(xdut.xarray.xslice12.sgn_n) v(xdut.xarray.xslice13.sgn_n) v(xdut.xarray.xslice14.sgn_n) v(xdut.xarray.xslice15.sgn_n)
run
let idiff = i(vsense_p) - i(vsense_n)
let clk_array = v(xdut.xarray.clk_s)
let vdump = v(xdut.vdump)
set wr_singlescale
set wr_vecnames
let sgp_p0 = v(xdut.xarray.xslice0.sgp_p)
let sgp_p1 = v(xdut.xarray.xslice1.sgp_p)
let sgp_p2 = v(xdut.xarray.xslice2.sgp_p)
let sgp_p3 = v(xdut.xarray.xslice3.sgp_p)
let sgp_p4 = v(xdut.xarray.xslice4.sgp_p)
let sgp_p5 = v(xdut.xarray.xslice5.sgp_p)
let sgp_p6 = v(xdut.xarray.xslice6.sgp_p)
let sgp_p7 = v(xdut.xarray.xslice7.sgp_p)
let sgp_p8 = v(xdut.xarray.xslice8.sgp_p)
let sgp_p9 = v(xdut.xarray.xslice9.sgp_p)
let sgp_p10 = v(xdut.xarray.xslice10.sgp_p)
let sgp_p11 = v(xdut.xarray.xslice11.sgp_p)
let sgp_p12 = v(xdut.xarray.xslice12.sgp_p)
let sgp_p13 = v(xdut.xarray.xslice13.sgp_p)
let sgp_p14 = v(xdut.xarray.xslice14.sgp_p)
let sgp_p15 = v(xdut.xarray.xslice15.sgp_p)
let sgn_n0 = v(xdut.xarray.xslice0.sgn_n)
let sgn_n1 = v(xdut.xarray.xslice1.sgn_n)
let sgn_n2 = v(xdut.xarray.xslice2.sgn_n)
let sgn_n3 = v(xdut.xarray.xslice3.sgn_n)
let sgn_n4 = v(xdut.xarray.xslice4.sgn_n)
let sgn_n5 = v(xdut.xarray.xslice5.sgn_n)
let sgn_n6 = v(xdut.xarray.xslice6.sgn_n)
let sgn_n7 = v(xdut.xarray.xslice7.sgn_n)
let sgn_n8 = v(xdut.xarray.xslice8.sgn_n)
let sgn_n9 = v(xdut.xarray.xslice9.sgn_n)
let sgn_n10 = v(xdut.xarray.xslice10.sgn_n)
let sgn_n11 = v(xdut.xarray.xslice11.sgn_n)
let sgn_n12 = v(xdut.xarray.xslice12.sgn_n)
let sgn_n13 = v(xdut.xarray.xslice13.sgn_n)
let sgn_n14 = v(xdut.xarray.xslice14.sgn_n)
let sgn_n15 = v(xdut.xarray.xslice15.sgn_n)
wrdata wave.txt idiff clk_array vdump sgp_p0 sgp_p1 sgp_p2 sgp_p3 sgp_p4 sgp_p5 sgp_p6 sgp_p7 sgp_p8 sgp_p9 sgp_p10 sgp_p11 sgp_p12 sgp_p13 sgp_p14 sgp_p15 sgn_n0 sgn_n1 sgn_n2 sgn_n3 sgn_n4 sgn_n5 sgn_n6 sgn_n7 sgn_n8 sgn_n9 sgn_n10 sgn_n11 sgn_n12 sgn_n13 sgn_n14 sgn_n15
.endc
.end
