Nictri INL bench

.param vdd=1.2 vddd=1.2
.include ../spice/nictri_slice.spice
.include ../spice/nictri_array.spice
.include ../spice/nictri.spice
.include include/dc_fixture.inc
.include include/trim_search.inc

.control
* sweep the 33 codes at the trimmed full scale
* Whole steps: each point flips one slice, which costs fewer Newton iterations
* than the fixture's ramps do across the same code.
dc vcode -16 16 1
let idiff = i(vsense_p) - i(vsense_n)
let code = v(code)
set wr_singlescale
set wr_vecnames
wrdata levels.txt code idiff
.endc
.end
