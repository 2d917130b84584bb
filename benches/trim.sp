Nictri trim bench

.param vdd=1.2 vddd=1.2
.include ../spice/nictri_slice.spice
.include ../spice/nictri_array.spice
.include ../spice/nictri.spice
.include include/dc_fixture.inc
.include include/trim_search.inc
.include include/stack_margins.inc
.end
