Nictri output impedance bench

.param vdd=1.2 vddd=1.2
.include ../spice/nictri_slice.spice
.include ../spice/nictri_array.spice
.include ../spice/nictri.spice
.include include/dc_fixture.inc
.include include/trim_search.inc
.include include/stack_margins.inc

.control
* measure each output at codes +16 and -16 at 1 kHz
* The 50 ohm loads hold each output at its full-scale voltage, and the AC source drives through them.
echo "code z_outp z_outn" > zout.txt
foreach level 16 -16
  alter vcode dc = $level
  alter @vcm_p[acmag] = 1
  alter @vcm_n[acmag] = 0
  ac lin 1 1k 1k
  let z = abs(v(outp) / i(vsense_p))
  set z_outp = "$&z"
  alter @vcm_p[acmag] = 0
  alter @vcm_n[acmag] = 1
  ac lin 1 1k 1k
  let z = abs(v(outn) / i(vsense_n))
  echo "$level $z_outp $&z" >> zout.txt
end
alter @vcm_n[acmag] = 0
.endc
.end
