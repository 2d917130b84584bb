Nictri output capacitance bench

.param vdd=1.2 vddd=1.2
.include ../spice/nictri_slice.spice
.include ../spice/nictri_array.spice
.include ../spice/nictri.spice
.include include/dc_fixture.inc
.include include/trim_search.inc

.control
* measure each output's admittance at 45 MHz at every code
* The 50 ohm loads hold each output at its operating voltage for the code.
echo "code iim_outp iim_outn" > cout.txt
foreach level -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter vcode dc = $level
  alter @vcm_p[acmag] = 1
  alter @vcm_n[acmag] = 0
  ac lin 1 45meg 45meg
  let y = imag(-i(vsense_p) / v(outp))
  set iim_outp = "$&y"
  alter @vcm_p[acmag] = 0
  alter @vcm_n[acmag] = 1
  ac lin 1 45meg 45meg
  let y = imag(-i(vsense_n) / v(outn))
  echo "$level $iim_outp $&y" >> cout.txt
end
alter @vcm_n[acmag] = 0
.endc
.end
