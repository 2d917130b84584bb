Nictri one-slice swap bench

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

* 100 MHz clock and the controls through their source resistance
* The state alternates +1 and -1 from the third period, changing 3 ns after each rising edge.
Vclk clk_drive 0 pulse(0 {vddd} 0 50p 50p 4.95n 10n)
Rclk clk_drive clk 50
Vpos pos_drive 0 pulse({vddd} 0 23n 100p 100p 9.9n 20n)
Rpos pos_drive pos 500
Vneg neg_drive 0 pulse(0 {vddd} 23n 100p 100p 9.9n 20n)
Rneg neg_drive neg 500
Rdmp dmp 0 500

* slice with its sink off, so only the source section moves
Xsource vdda vddd 0 clk pos neg dmp 0 vbp vbnc vbpc vdump outp_a outn_a nictri_slice
* slice with its source off, so only the sink section moves
Xsink vdda vddd 0 clk pos neg dmp vbn vdda vbnc vbpc vdump outp_b outn_b nictri_slice

* outputs held at 600 mV plus and minus the offset through 50 ohm
Vsense_pa outp_a load_pa 0
Rload_pa load_pa vcm_p 50
Vsense_na outn_a load_na 0
Rload_na load_na vcm_n 50
Vsense_pb outp_b load_pb 0
Rload_pb load_pb vcm_p 50
Vsense_nb outn_b load_nb 0
Rload_nb load_nb vcm_n 50
Vcm_p vcm_p 0 0.6
Vcm_n vcm_n 0 0.6

.options klu method=gear reltol=1e-4 rshunt=1e9
.control
* charge error at outp after a change to +1 (65 ns) and to -1 (75 ns)
echo "dv q_source q_sink" > swap.txt
foreach offset 0 0.03 0.06
  alter vcm_p dc = 0.6 + $offset
  alter vcm_n dc = 0.6 - $offset
  tran 10p 85n
  meas tran total_ua integ i(vsense_pa) from=65n to=74.9n
  meas tran end_ua find i(vsense_pa) at=74.9n
  meas tran total_da integ i(vsense_pa) from=75n to=84.9n
  meas tran end_da find i(vsense_pa) at=84.9n
  meas tran total_ub integ i(vsense_pb) from=65n to=74.9n
  meas tran end_ub find i(vsense_pb) at=74.9n
  meas tran total_db integ i(vsense_pb) from=75n to=84.9n
  meas tran end_db find i(vsense_pb) at=84.9n
  let q_source = ((total_ua - end_ua * 9.9n) - (total_da - end_da * 9.9n)) / 2
  let q_sink = ((total_ub - end_ub * 9.9n) - (total_db - end_db * 9.9n)) / 2
  let dv = 2 * $offset
  echo "$&dv $&q_source $&q_sink" >> swap.txt
end
.endc
.end
