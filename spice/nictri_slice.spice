* nictri_slice

.subckt nictri_slice vdda vddd vss clk pos neg dmp vbn vbp vbnc vbpc vdump outp outn

* latches and switch drivers
Xctrl vddd vss clk pos neg dmp sgp_p sgp_n sgp_d sgn_p sgn_n sgn_d nictri_ctrl

* switches, cascodes and dump capacitors
Xswitch vdda vss sgp_p sgp_n sgp_d sgn_p sgn_n sgn_d vbnc vbpc ps ns vdump outp outn nictri_switch

* current sources
* Drawn as units in the array's common-centroid grids, not in the slice's strip.
XMpcs ps vbp vdda vdda sg13_lv_pmos w=210u l=1.05u ng=14 m=1 $ 220 um2 for 0.15% sigma, vdsat 0.15 V fits 0.42 V at 1.08 V
XMncs ns vbn vss vss sg13_lv_nmos w=200u l=7u ng=20 m=1 $ 1400 um2 for matching, vdsat 0.16 V
.ends
