Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix that the
design or the benches now carry, followed by the work on the revised section. Figures name their
bench, corner and netlist. Every figure here is from schematic netlists; nothing is extracted yet.

Slice node named gnd
--------------------

The first slice drove its dump switch gate on a net called ``gnd``. ngspice treats ``gnd`` as
ground in every subcircuit, so the dump switch never turned on and code 0 pushed vdump to 1.08 V.
The gate nets are now named ``sgn_*`` and ``sgp_*``.

Operating point at reltol 1e-5
------------------------------

One LSB is 5e-4 of full scale, so DC results need reltol of 1e-5 or less. The whole macro did not
converge at reltol 1e-5 or 3e-5 (gmin and source stepping both failed), and converged only at the
default 1e-3, where the output current is uncertain by about 1 uA. A shunt of 1 Gohm from every node
to ground (``rshunt=1e9``) lets it converge at 1e-5. At tt the code +16 current differs from the
reltol 1e-4 result by 6e-11 A. The shunt adds at most about 1 nA at any node, against 75 uA in a
section.

DC sweeps fall back to gmin stepping
------------------------------------

Each step of a DC sweep over the code flips at least one slice, and Newton from the previous point
does not converge within the iteration limit, so the point falls back to dynamic gmin stepping.
In the first sign-off run each INL sample (the trim table of 32 points, then 33 codes) took about
2.4 minutes at tt, and the 80 samples took about 60 of the run's 97 minutes. The causes were found
on a sweep of codes -16 to -6 at tt and trim code 6 (INL bench's fixture, schematic netlists),
counting Newton iterations with ngspice's ``rusage``; the fixes that changed the design or the
benches are marked.

* Raising itl2 to 100, 150 or 1000, a larger gminfactor, reltol 1e-4, abstol 1e-10 or vntol 1e-5
  did not help (430 to 750 iterations a code).
* Control ramps in steps of 0.1 to 0.5 of a code cost more than whole steps (600 to 1400 iterations
  a code against 430): each point takes nearly as long to converge as a whole flip.
* vdump's finite impedance is the main cause. With vdump held by an ideal source a code costs
  about 70 iterations; with a linear 3.3 ohm source 77, with 33 ohm 470, and with the dump bias
  as drawn (330 ohm at tt) 430. A lower dump impedance needs a feedback loop, which the plan leaves
  out; it stays a candidate, together with vdump_excursion.
* The dummy strips were whole slices with their sources off, so their stack, switch and latch
  nodes floated on leakage. Without them a code cost 230 iterations. **Fix:** the dummy strips are
  now a cell of their own, ``nictri_dummy``: copies of the slice's source, switch and cascode
  devices with every terminal on its rail, as an end strip is drawn, so no node floats.
* Stepping the trim code by whole codes cost 208 iterations a point; trim bits that move linearly
  between codes, swept in steps of 0.2, cost 11 a point, 55 a code. **Fix:** the trim table uses
  such ramps (``benches/include/macro_fixture.inc``), and reads its 32 values at the integer points.

With both fixes the INL bench takes 69 s at tt against 145 s before, with the same trim code and
inl_lsb of 0.16996 LSB against 0.16994 (INL bench at tt, nominal, schematic netlists). In the
sign-off run of .ci/run started at 02:28 UTC on 22 December 2026 the 80 samples took 2.4 minutes
each on average, eight at a time, and still made up 68% of the sign-off's run time.

Finger width of the kit's MOS model
-----------------------------------

A cascode bias mirror drawn as 120 um in 2 fingers gave 0.4 uA where 44 uA was expected. With 8
fingers of 15 um it gave 44 uA. Every device now keeps its fingers at 15 um or less.

Bias kicks and the idle-path tail
---------------------------------

The first function run at tt (``function`` bench, schematic) missed function_tt with 20.0 LSB: the
level after each full-scale step was about 1% low and recovered over several periods. Two causes
were found on a short transient of -16, +16 steps.

* The cascode gate lines were fed by 5 uA diodes through 5 kohm, so a switching event moved vbpc by
  52 mV and it recovered with a time constant of about 100 ns. The cascode bias diodes now carry
  about 100 uA each, the series resistor is one square and each line has 3.8 pF at each end of the
  array. The kick fell to 10 mV, and the level error after a full-scale step to about 10 LSB.
* A path that is switched off keeps its cascode conducting in weak inversion, so the node under the
  cascode discharges into the output with a current that falls only as 1/t (about 0.3 uA a path
  10 ns later). Each idle path is now clamped to vdump by a minimum-size device driven by the
  switch's own gate signal, so its cascode stops at once. The steady level after a full-scale step
  then came within 2 uA of the settled value.

Output impedance of the sink sections
-------------------------------------

z_sink is 66.3 kohm at tt against 200 kohm (zout bench, schematic), and z_ratio 3.39. Three attempts
are recorded.

1. The plan's stack (source 200 um / 7 um, switch, cascode 40 um / 1 um) gives about 1.1 Mohm a
   section. The kit's NMOS output conductance is high at the 0.3 V that the 0.54 V stack leaves
   each device: the cascode's gm ro is about 25.
2. On a one-section stack run at tt with the output at 0.54 V, the source length was raised from 7
   to 14 um and the cascode from 1 to 4 um. The best was 2.3 Mohm a section, 144 kohm for 16.
3. A second NMOS cascode, shared by the three switches, gave 14.6 Mohm a section at tt and 6.1 Mohm
   at ss, 85 C on the same one-section run, which meets z_sink. The PMOS stack has only 0.42 V at
   1.08 V and cannot take a second cascode, so the source sections stay near 3.5 Mohm and the ratio
   would reach about 4. It was not adopted.

The rows stay open. A regulated cascode on both sections, with its own stability row, is the next
candidate.

Output capacitance over the code
--------------------------------

cout_variation is 13.5% at tt (cout bench, schematic), inside the 15% row but far from the 4%
budget. An active sink section adds about 12.5 fF and an active source section about 5.6 fF, while a
dump capacitor is the same on both outputs. The extra capacitance is the source node's capacitance
divided by the cascode's gm ro, so it follows the same low NMOS cascode gain as z_sink.

Full-scale settling
-------------------

settling was 3.29 ns at tt against 2 ns (settling bench, schematic; 3.43 ns in the sign-off run of
22 December 2026, 1.99 ns at ff_hot and 5.07 ns at ss_hot): the -16 to +16 step is still
3% away at 2 ns and 0.7% at 3 ns. An idle path's node sits at vdump, about 0.39 V below its value
when the path carries current, and the source's own 75 uA must recharge it, together with the
cascode's gate capacitance, when the path turns on. Three attempts are recorded, each on a short
-16, +16 transient at tt with the schematic netlists.

1. The drivers as drawn (weak side 0.15 um wide and 0.25 to 0.4 um long): 3.1% off at 2 ns.
2. Drivers twice as strong on both sides, keeping the make-before-break skew: 2.0% off at 2 ns.
3. The drivers of attempt 2 with every cascode at a quarter of its area and the same W/L (PMOS
   48 um / 0.25 um, NMOS 20 um / 0.5 um): 0.48% off at 1.5 ns, which meets settling. The same
   netlist on the zout bench gave z_source 115.6 kohm and z_sink 51.0 kohm, so z_source would be
   lost. It was not adopted.

Settling and output impedance pull the cascode sizes in opposite directions, so both wait for the
cascode change that the impedance rows need.

The settling figure was taken with the transient's 0.2 ns print step, which also capped the time
step. Run once with steps of at most 20 ps (settling bench, schematic netlists, commit b1f3a78), it
moved from 3.430 to 3.458 ns at tt and from 5.029 to 5.049 ns at ss_cold, by 21 to 28 ps. The
settling bench now runs at 20 ps, through -16, +16, -16, +16: the three steps gave the same worst
figure as the seven of the longer run at tt and ss_cold, and the four corners took 18 run-minutes
against 15 before. At ff_hot the figure moved from 1.993 to 2.020 ns.

Untrimmed full scale over the corners
-------------------------------------

The first corner run (trim bench, schematic) failed the trim search at ss_cold: even code 15 gave
only 2.31 mA, while ff_hot chose code 0 to 4 over the supply range. The untrimmed full scale moved
by more than the 15% that trim spans. Operating points at code +16 and trim code 8 showed three
causes.

* The reference mirror's outputs sat at 0.77 V against 0.34 V on its diode, so channel-length
  modulation added several percent that moved with supply and temperature. The mirror now has a
  cascode diode on the reference side and one shared cascode on the output side, so every unit
  sees the diode's Vds. The reference node rose to about 0.7 V, so the 1 Mohm shunt now takes 2.3%
  to 3.4% of the reference, and the ratio was centred again.
* The slice sinks sat at 0.18 V (ss_cold) to 0.27 V (ff_hot) while the global bias diode sat at its
  own Vgs, 0.33 V to 0.23 V, so the sink current ran 7.8% low at ss_cold and on target at ff_hot.
  The NMOS cascode bias is now a replica stack: a sink replica at the slice's density under a
  cascode replica, so the sink's Vds equals its Vgs as in the global bias diode.
* The PMOS sources sit at about 0.2 V while their bias diode sits at its Vsg of 0.34 V to 0.49 V.
  This leaves 1.5% (ff_hot) to 5.3% (ss_cold) of spread, which remains: the 0.42 V PMOS stack at
  1.08 V cannot take a source Vds as large as its Vsg.

After the two fixes the trim bench chose codes 7, 13, 9 and 5 at tt, ss_cold, ss_hot and ff_hot,
and the diode was narrowed by 0.5% to move ss_cold away from the top of the 2 to 13 window.

Function at ss_cold
-------------------

function misses at ss_cold with 3.30 LSB (function bench, schematic), while tt, ss_hot and ff_hot
meet it. The sign-off run of 22 December 2026 gave 3.79 LSB there, with the dummy strips of
``nictri_dummy`` and steps of up to 0.2 ns; which of the two changes moved it was not run. The levels depend on the previous code: after a full-scale step the level at the end of the
first period is still about 5 LSB from its final value, and the repeated +16 and -16 levels differ by
up to 4 LSB. Three attempts are recorded.

1. The circuit as drawn: 3.21 LSB, then 3.30 LSB after the bias changes above.
2. The vdump capacitor raised from 1.35 pF to 9.6 pF: 3.30 LSB. vdump's excursion through
   0, +15, 0, -15 fell from 76 mV to 25 mV at ss_cold, but the level error did not move.
3. The idle-path clamps four times wider, on a short -16, +16 transient at ss_cold: the error one
   period after the step fell only from 6.4 uA to 5.2 uA. Not adopted.

On the same transient the cascode bias lines move by about 2 mV and the source drains by 1.7 mV,
which accounts for well under 1 uA. The slow part has not been found yet; the row stays open.

vdump excursion
---------------

vdump_excursion is 17.5 mV at tt and 26.7 mV at ss_hot against 10 mV (vdump bench, schematic
netlists, with the dummy strips of ``nictri_dummy``). At tt vdump sits at 595.3 mV with every slice
in dump and settles 9.6 mV higher with 15 slices out of dump: the 16 sources and sinks differ by
about 1.2%, and the dump bias is a class-AB follower of about 330 ohm. The largest move is a kick
when 15 slices return to dump: vdump falls by 25 mV within 0.8 ns and recovers with a time
constant of about 3 ns. That is about 240 fC drawn out of the node, 16 fC a slice: each slice's
idle-path nodes, clamped at vdump, move to their active levels, and the output paths' nodes are
pulled to vdump by their clamps, and the NMOS and PMOS charges do not cancel. Three attempts are
recorded, each on the vdump bench with the schematic netlists and the trim code that the DC search
chose for the unchanged design.

1. The decoupling doubled to two 80 um x 80 um MIM capacitors (19.2 pF): 12.1 mV at tt.
2. The follower at three times its current and width (the bias resistors three times wider, every
   device three times wider): 17.6 mV at tt. The settled levels now spread by 2.5 mV instead of
   9.6 mV, but the kick is the same.
3. Both: 10.2 mV at tt and 14.6 mV at ss_hot.

None was adopted: the best still misses at both corners for another 6400 um2 of capacitor and
about 0.3 mW. The bench now runs one pass of 0, +15, 0, -15, as the row reads, where it ran two:
the worst figure stayed 26.66 mV at ss_hot and went from 17.49 to 17.22 mV at tt (vdump bench,
schematic netlists, commit b1f3a78 with the bench changed). The kick's charge is the cause, so the next candidate is to hold each idle path's
node nearer its active level, which also bears on the settling row.

Carried capacitance at ss_hot
-----------------------------

swap_cx is 70.4 fF at ss_hot against 7.5 fF (swap bench, schematic netlists): -70.4 fF for the
source section and 62.7 fF for the sink section. No fix has been tried yet; this is what the runs
show. At the end of a period in which the source section is switched away from outp, outp still
carries 0.33 uA to 0.82 uA, depending on the output offset, and the sink section shows 0.45 uA to
0.79 uA in the same way. The operating point of the same bench at ss_hot gives the cause: vbpc is
0.204 V, vbnc 0.808 V and vdump 0.557 V, so an idle PMOS cascode whose node is clamped to vdump
has about 0.35 V of source-gate voltage and an idle NMOS cascode about 0.25 V of gate-source
voltage. Both conduct: the idle nodes sit at 0.599 V and 0.590 V, near the outputs' 0.6 V rather
than at vdump, so each idle path joins its output to vdump through its cascode and clamp, and the
current follows the output voltage. Whether the same paths set z_source at ss_hot has not been
run yet.

The clamp level sets this leak against the settling row: an idle node clamped farther from its
cascode's threshold (PMOS nodes lower, NMOS nodes higher) stops the leak but widens the swing that
the source must recharge when the path turns on. Separate clamp levels for the two sections, each
just outside its cascode's threshold, are the next candidate.

Section revision: candidates compared
-------------------------------------

The first circuit misses every row that the section's stack sets, so candidate sections were built
side by side and measured the same way: one slice as a flat netlist, with ideal bias stand-ins
where a bias cell did not yet exist, into two 50 ohm loads held at 600 mV +/- 60 mV. Three short
comparison decks, kept outside the project, gave the operating point and the 1 kHz impedance of
every path in each state (through a zero-volt source at each path's output), a transient through
every kind of state change with the slice's own latch and drivers (100 MHz clock, 5 ps maximum
step), and the +1/-1 swap at output offsets of 0, 30 and 60 mV. The same decks gave the first
circuit's slice as the baseline. Impedances are in Mohm for one section; the array figure on an
output is (active || idle path of the other section) / 16. The first round:


.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Baseline
     - A
     - B
     - C
   * - Active source, ss_hot / ss_cold
     - 1.22 / -
     - 150 / 265
     - 10.9 / 14.6
     - 2.31 / 2.54
   * - Active sink, ss_hot / ss_cold
     - 1.18 / -
     - 66.8 / 90.4
     - 4.11 / 5.17
     - 5.56 / 8.59
   * - Idle paths of one slice on an output, ss_hot
     - 3.9 to 6.0 (0.17 in dump)
     - 610 to 995 (150 in dump)
     - 7.8 and 38.5 (5.5 in dump)
     - 450 to 488 (190 in dump)
   * - Sink over source, ss_hot / ss_cold / tt / ff_hot
     - 0.97 at ss_hot
     - 0.44 / 0.34 / 0.33 / 0.006
     - 0.38 / 0.35 / 0.26 / 0.24
     - 2.41 / 3.39 / 1.51 / 0.86
   * - One section's step, error 1 ns after the edge at ss_cold
     - 16 to 33 %
     - 27 to 114 %
     - 11 to 20 %
     - up to 60 %
   * - Settling to 0.5 % of the step at ss_cold
     - 4.2 ns
     - 9.1 ns
     - 3.3 ns
     - 4.3 ns
   * - Charge into vdump as a slice enters or leaves dump
     - 23 fC
     - 159 fC
     - 25 fC
     - 5.3 fC
   * - Carried capacitance, ss_hot (source / sink)
     - 0.8 / -6.4 fF
     - 10.2 / -19.0 fF
     - 12.9 / -9.3 fF
     - 13.9 / -13.1 fF
   * - sigma(I)/I at ss_cold (PMOS / NMOS)
     - not run
     - 0.137 / 0.158 %
     - 0.137 / 0.135 %
     - 0.083 / 0.135 %
   * - Added power for 16 slices at tt
     - 0
     - 0.31 mW
     - 0.81 mW
     - 0 (0.6 mW for rail followers)

The candidates and what limited each:

A. Saturated switches are the section's cascodes, with their drains on the outputs, so no per-path
   node exists, and a booster on each section's common node drives that section's on-level rail.
   The impedances are far above the budget, but every turn-on draws 20 to 60 fC of switch gate
   charge from the booster's output, and the two-stage boosters, stable only with large Miller
   capacitors (42 to 55 degrees), recover in 5 to 18 ns. Every dynamic figure misses by far. At
   ff_hot the NMOS booster leaves its range and the sink falls to 0.51 Mohm.
B. The first circuit's order (source, triode switch, one cascode per destination) with one gate
   line a section, driven by a booster from the never-idle common node, and a small bleed in every
   path node in every state in place of the clamps. The gate line never switches. The boosters reach
   only 15 to 22 dB, each limited by one NMOS output resistance, so the sink stays near 4 Mohm. The
   idle paths are the bleed's output resistance times the cascode's gain, 5.5 to 38 Mohm. The step
   is slowed by 20 mV kicks of the gate lines, recovered by a 22 to 50 MHz loop.
C. No amplifier: wide sources deeper in weak inversion, a never-idle common cascode on the NMOS
   side, and saturated switches on shared on-level rails. The PMOS side reaches only 2.3 Mohm at
   1.08 V with the switch small enough to settle, each 0.1 V of vdda raises its impedance 1.5 to
   1.8 times while the sink does not see vdda, and the shared rails' kick leaves about 6 uA on the
   array one period later.

A second round took B and A further, on the same decks.

* B with cascoded booster gain stages, long-channel bleeds and 0.6 pF on each gate line met the
  static rows with margin (array z_source and z_sink 686 to 4458 kohm) but not the ratio (array
  0.23 to 0.84) or the source loop's phase margin (44 to 47 degrees). Each outgoing path's current
  tails off through its bleed-held node (0.6 to 1.7 ns), which leaves 3 to 4 uA on the array one
  period later. Its step stayed at 14 % after 1 ns at ss_cold.
* A with 24u/0.13u switches (28 fC a turn-on), a single folded-cascode booster per section whose
  only high-impedance node is the on-level rail, and 3 pF and 1.5 pF of MIM capacitor on rp and rn
  as the dominant poles, met every static budget (active 47 to 122 Mohm, idle paths 146 to 500
  Mohm, phase margin 88 to 91 degrees at the four corners, start-up from a 200 ns supply ramp at
  the four corners) and settled to 0.5 % in 2.26 ns at ss_cold. It was chosen.

The chosen route, A, has no node between a switch and its destination, so nothing has to be
recharged at a turn-on and an idle path is an off switch (near 1 Gohm). Its risk is the charge
that each turn-on draws from the booster's rail.

Reading of the chosen section
-----------------------------

The chosen section's plan was read by a reviewer with no part in it (third reading in
``doc/design_review.rst``). The most serious finding was confirmed by simulation: each turn-on puts
its gate charge into the section's rail, and each turn-off recharges the gate from the supply, so
the rail carries a mean current of the charge times the switching rate. The booster can carry it
only with a standing error on the common node, so a section's current depended on how often it
toggled. On the comparison decks a slice toggling +1/-1 every period read 0.97 uA (ss_cold) and
1.07 uA (ss_hot) below the same slice held at +1, a data-dependent error that static INL and trim
never see.

**Fix:** constant activity. A hold latch in each slice, transparent while clk is high, records
whether the next state equals the one latched, and in a period where it does, a dummy gate in each
section (a switch-sized device with drain and source on the common node) is pulled to the rail for
about 1 ns after the falling edge. Every period then draws one turn-on's charge from each rail.
With dummies of the switches' size the difference fell to 0.02 uA at ss_cold, and with the third
round's section to -0.08, +0.33, +0.10 and +0.45 uA at ss_cold, tt, ss_hot and ff_hot. What is
left is on the source side alone (the sink side is within 0.02 uA at every corner): at the end of a
period ps is still recovering through the booster's slow loop, and a pulse of 1 ns in place of half
a clock did not move it.

A third round refined the section and its drivers in two parts. The sink booster's input and load
were scaled so the array's sink/source ratio sits near 1 (0.82 to 1.16 over corners and supply
with ideal references), and rn's capacitor went to 4.5 pF. Every switch gate was put at the same
logic depth from clk (the decode moved ahead of six retiming latches), which took the step at
ss_cold from 5.4 % to 0.5 % after 1 ns. A fourth pass moved the source drivers' on side into the
vdda domain, because with vdda at 1.32 V and vddd at 1.08 V the incoming PMOS switch took 1.4 ns
to reach rp and the step was 50 % off at 1 ns, and added a switched capacitor on each output that
is connected in every state except the one in which that output's own source switch conducts, which
brought the capacitance of the three states to within 0.05 % at tt (it had differed by 34 %).

Revised section on the array
----------------------------

The revised section was drawn as the slice, with a new booster bias slice at each end of the array
in place of the cascode bias slices (commit 98d11b4, reverted by the next commit; the cells are in
that commit). The booster bias slice makes the common-node references as fractions of vdda from a
resistor string (ps 0.158 vdda below vdda, ns at 0.232 vdda), because a drop set by a poly resistor
and the master current moves by 18 % over the resistor corners and the trim, against a window of
about 5 mV for the PMOS stack at ss_hot and 1.08 V. Two faults were found and fixed on the way:

* The booster inputs have their sources on the shared follower node, so that node carries sixteen
  boosters' current as well as the follower's. The first bias cell sank only the follower's 32 uA,
  every booster starved and its loop railed. The sink is now 114 uA a cell, 48 uA of it follower.
* The follower's drain first shared the resistor that sets the fold level, which then dropped
  0.52 V and pushed the booster inputs out of saturation. The followers now drain to the rails and
  each fold level has its own resistor at the replica's 2 uA.

The array's 32 booster loops do not find their operating point from zero (gmin stepping, source
stepping and the transient operating point all failed at tt), so the macro fixture sets every
common node, rail and fold node near its level with ``.nodeset``.

Figures of the revised section on the array (schematic netlists, commit 98d11b4, one bench at a
time):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bench and corner
     - Figure
     - Row
   * - trim at tt, ss_cold, ss_hot, ff_hot
     - trim code 6, 11, 8, 3
     - full_scale met at each, trim_range inside 2 to 13
   * - trim at ss_hot
     - margins 50, 60, 62, 125 mV
     - PMOS source, PMOS switch, NMOS sink, NMOS switch
   * - zout at tt, ss_cold, ss_hot, ff_hot
     - z_sink 5387, 4926, 4174, 4886 kohm; z_source 7685, 4462, 3825, 10336 kohm
     - z_sink and z_source met by 19 to 50 times; z_ratio 1.43, 1.10, 1.09, 2.12 (met at the
       slow corners only)
   * - inl at tt, no mismatch
     - 0.006 LSB
     - the first circuit gave 0.17 LSB
   * - cout at tt
     - 3.4 %
     - met (the first circuit gave 9.6 %)
   * - power at tt
     - 2.86 mW
     - met
   * - idle at tt
     - 85 uA
     - met
   * - settling at tt
     - 5.36 ns
     - missed (first circuit 3.43 ns)
   * - vdump at tt
     - 15.6 mV
     - missed (first circuit 17.5 mV)
   * - swap at tt
     - 18.1 fF (source)
     - missed
   * - function at tt
     - 10.2 LSB
     - missed; the first circuit meets it with 1.23 LSB

The function figure is not static. The first -16 level of the run is -2366.5 uA and the two later
ones -2349.0 uA, and the error bows smoothly along the code ramp, while the DC sweep gives 0.006
LSB. The operating point has no switching activity, and once the clock runs the booster rails move
to their clocked level over about 100 ns, longer than the bench's four lead periods. The zout bench
over vdda at tt shows why z_ratio misses: from 1.08 to 1.32 V the source impedance rises from 4.1 to
10.9 Mohm (85 C) while the sink moves from 4.4 to 4.8 Mohm, because the PMOS stack's extra headroom
lands on devices whose output resistance grows with Vds. No scaling of one booster centres a spread
of about 2 within 1.3.

The revised section also costs run time: INL 190 s a sample against 71 s (33 code steps at about
4.5 s each, each falling back to gmin stepping), function 21 minutes against 7.5, zout about 70 s.
With the row counts of the lock that is about 60 minutes of CI on 8 cores. Raising itl2 to 200 or
500 made the code sweep slower (116 s and 219 s for eight codes against 45 s). The array is
therefore back on the first circuit's section until function_tt and the run time are closed.

Run time of the revised section's DC sweeps
-------------------------------------------

The code sweep of the INL bench was taken apart on the sample deck that the INL bench wrote for the
revised section at tt (commit 98d11b4, schematic netlists, first mismatch sample, trim code 6), run
outside the project with ngspice's ``rusage``. Iterations are Newton iterations.

* Device evaluation is the cost. On codes -16 to -14, 18.9 s of analysis held 17.9 s of matrix
  load (the PSP models) and 0.75 s of factoring and solving. Each of the 16 slices has 154
  transistors, about 120 of them latches, decode and drivers, so one iteration costs about 21 ms
  against about 8 ms on the first circuit. Loading and expanding the netlist takes another 11 s.
* Each code step costs about 370 iterations on the whole array, and about as many with slice 0
  alone in the array (825 for three steps), so the cost is the flip of one slice, not the array's
  size.
* With both boosters of that slice replaced by ideal sources on rp and rn, a flip costs about 100
  iterations. With only one booster replaced it costs about 200. Loading rp and rn with 200 kohm to
  cut the boosters' gain did not help (600 to 670 for three steps), nor did reltol 1e-4, itl2 of
  10 or 1000 (at 5 the run stopped without a result), gmin of 1e-9 or 1e-10, gminsteps of 0, 1
  or 3, abstol 1e-10 with vntol 1e-5, or 1 Mohm from every switched capacitor node to 0.6 V (25 %
  fewer).
* vdump held by an ideal source took 20 % off the sweep (3750 against 4601 iterations for codes -16
  to -6). On the first circuit the same change took the count down sixfold, so a stiffer vdump is
  not the remedy here.
* An operating point given a nodeset on every node of the new state converged in 4 iterations and
  matched the swept level within 1e-11 A. ngspice reads nodesets only when it reads the netlist
  (``alterparam`` and ``reset`` did not apply new values), and a new netlist costs the 11 s above,
  so this is no faster per code. Clamps of 1 S toward the same values, switched on at the point of
  the flip inside the sweep, did not cut the count, nor did asserting the new state's control a
  half step before the old one is released.

The architecture's run-time budget gives an INL sample 20 s, under 1,000 iterations at 21 ms. On
this section the operating point alone took 588 iterations, and the trim table's 152 points cost
about 11 each on the first circuit, so the section does not fit that budget with any code sweep.
Diodes from rp and rn to fixed levels 0.15 to 0.3 V either side of their operating points, so the
rails cannot leave their range during the iterations, did not cut the count (821 against 825 for
three steps). Fewer transistors a slice (dynamic retiming latches in place of static ones) would cut
the cost of every iteration but not the count. It was not built.

The same count on the first circuit's section (INL bench's deck at tt without mismatch, trim code
6) is about 270 iterations a code at 8.8 ms: the trim table took 12.8 s and the 33 codes 80 s of a
93 s run. Each step that Newton does not close within itl2 restarts from a fresh operating point,
so a code costs about as much as an operating point. A regulated vdump was tried on that deck. An
NMOS-input error amplifier comparing vdump with vdda/2 drove the node between the two bias diodes
of the dump cell, whose branches were fed by current sources (ideal sources for the tail, the
reference and the two branches in this trial). vdump then moved by 46 uV over codes -16 to -6, but
the sweep took 4,943 iterations against 2,296 as drawn. Like the boosters, a high-gain loop raises
the count, so the regulated vdump was not carried into the design for run time.

Attempts recorded on the revised section
----------------------------------------

z_ratio (locked 1.3, project row 1.15 over supply):

1. A with boosters of unlike gain: 0.55 to 0.79 for one section.
2. The sink booster's input and load scaled: array 0.82 to 1.16 over corners and supply with ideal
   references, 1.22 at ff_hot and 1.32 V.
3. The real bias with references as fractions of vdda and a wider fold source: 1.09 to 1.10 at the
   slow corners, 1.43 at tt and 2.12 at ff_hot, the source impedance following vdda.

settling (2 ns):

1. A's drivers: 2.26 ns to 0.5 % of one section's step at ss_cold, 5.4 % after 1 ns.
2. Every switch gate at the same logic depth: 0.5 % after 1 ns at ss_cold, but a tail to 5.1 ns at
   tt from the rails' recovery.
3. Source drivers in the vdda domain and state-balancing capacitors: 0.2 % after 1 ns and 1.73 ns
   at ss_cold, a tail to 7.6 ns at tt from the new capacitor switches sharing on_p and off_p with
   the hold logic; 5.36 ns on the array at tt.

vdump_excursion (10 mV):

1. A: 8 to 9 fC a slice into vdump.
2. Dump paths retimed: leaving dump 0.6 to 0.8 fC, entering 6.6 to 6.9 fC at ss_cold and tt.
3. Stronger P and N dump drivers and weaker release pull-ups: no useful change (8.7 to 9.5 fC); on
   the array at tt 15.6 mV. On entering dump the P dump path takes over about 148 ps after the N
   one. The review adds the charge through each dump switch's Cgd times its gate swing (4.4 fC net
   at ss_cold on a single-device check), which timing cannot cancel; its fix, matched dummy
   devices on vdump driven in antiphase, was not built.

swap_cx (7.5 fF):

1. A: 17.5 fF on the source side, from 0.57 pF on ps over the switch's gain before the booster
   responds.
2. Wider booster inputs: 18.9 fF, their gates add to ps.
3. A never-idle NMOS cascode and a narrower source were worked out and do not fit the headroom
   (0.62 to 0.65 V and 0.448 V needed against 0.54 V and 0.42 V); on the array at tt 18.1 fF.

Crossing runs
-------------

``make crossings`` ran trim, zout, idle, swap and settling once at the seven crossings of
``benches/crossings.toml`` on the first circuit's section (commit b1f3a78 with the figures below,
schematic netlists, 12 minutes on 8 cores). The corners are ff at 85 C and ss at -20 C with vdda
and vddd both at 1.08 V and the passives at bcs (ff_hot_low, ss_cold_bcs), ff at -20 C with both
supplies at 1.32 V (ff_cold_high), ff at 85 C and 1.32 V with the passives at wcs (ff_hot_wcs),
tt with vdda and vddd at opposite ends of their range (tt_vdda_low, tt_vddd_low), and ss at -20 C
with vdda at 1.32 V and vddd at 1.08 V (ss_cold_vddd_low).

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 12 12 10 10 10

   * - Crossing
     - Trim code
     - Full scale (mA)
     - Settling (ns)
     - z_sink (kohm)
     - z_source (kohm)
     - z_ratio
     - Idle dump (uA)
     - swap_cx (fF)
   * - ff_hot_low
     - 5
     - 2.398
     - 3.01
     - 43.9
     - 89.7
     - 2.04
     - 79.2
     - 64.9
   * - ff_cold_high
     - 5
     - 2.389
     - 1.85
     - 64.4
     - 260.8
     - 4.05
     - 78.2
     - 6.5
   * - tt_vdda_low
     - 7
     - 2.390
     - 2.06
     - 63.2
     - 97.1
     - 1.54
     - 77.2
     - 124.0
   * - tt_vddd_low
     - 6
     - 2.402
     - 5.03
     - 72.4
     - 270.4
     - 3.74
     - 78.3
     - 6.6
   * - ss_cold_vddd_low
     - 8
     - 2.394
     - 5.29
     - 87.9
     - 219.4
     - 2.50
     - 76.2
     - 5.1
   * - ff_hot_wcs
     - 4
     - 2.406
     - 1.99
     - 64.2
     - 317.1
     - 4.94
     - 79.9
     - 7.3
   * - ss_cold_bcs
     - 11
     - 2.390
     - 5.07
     - 87.2
     - 84.8
     - 1.03
     - 73.8
     - 7.1

Every crossing trims into full_scale with codes 4 to 11, inside trim_range, and keeps idle_dump.
The rows that the locked corners already miss are missed here too, and three figures are worse
than at any locked corner:

* z_sink falls to 43.9 kohm at ff_hot_low, where the NMOS stack has the least headroom.
* swap_cx reaches 124 fF at tt_vdda_low and 64.9 fF at ff_hot_low. With vdda at 1.08 V the idle
  cascodes clamped at vdump (0.53 to 0.55 V here) conduct, as at ss_hot, and the idle slice of the
  idle bench puts 3.1 uA into an output at ff_hot_low and 0.96 uA at tt_vdda_low.
* Settling follows vddd, not vdda: 5.03 ns at tt_vddd_low and 5.29 ns at ss_cold_vddd_low against
  2.06 ns at tt_vdda_low, the drivers' share that DR19 names.

None of these is mended on the first circuit's section. They stand as cases for the revised
section, which removes the clamped idle cascodes and sizes the drivers at ss_cold with vddd at
1.08 V, and are listed under ``crossings`` in ``signoff/pending``.

Current-source grids drawn
--------------------------

``layout/nictri_array.tcl`` draws the first part of the array with the kit's Magic device
generators: the PMOS sources and the NMOS sinks of the 16 slices, each grid inside a ring of dummy
units. Each NMOS sink is four units of 5 fingers of 10 um at L = 7 um in an 8 x 8 grid; a slice's
four units sit at one position of the lower-left quadrant and its three mirror images about the
grid centre. Each PMOS source is two units of 7 fingers of 15 um at L = 1.05 um in an 8 x 4 grid,
because the schematic's 14 fingers do not split into four; a slice's two units sit at one position
of the lower two rows and its image through the grid centre. Every slice's centroid is then the
grid centre, so linear gradients in x and y cancel; quadratic gradients do not. The script checks
the centroids as it draws. The PMOS grid is 165.1 um x 119.6 um and the NMOS grid 434.0 um x
139.6 um, with their pin edges facing across 20 um.

Each unit's drain rises on Metal3 to one Metal2 track a row, which runs to its slice's Metal3 bus
line at the grid edge, and each slice has one Metal4 pin (ps0 to ps15, ns0 to ns15). The gate lines
are Metal3 a row, fed from a Metal2 spine. Each row has a TopMetal1 supply rail, fed by three
TopMetal2 trunks (west dummies, centre, east dummies) that run to both grid edges. A flat Magic
extraction of the two grids, read net by net, gives every ps net 14 fingers and 210 um of PMOS with
gate vbp, and every ns net 20 fingers and 200 um of NMOS on vbn and vss, as in the schematic. That
reading took the PMOS source bars for vdda; they were open, which the match found later (next
section).

The strap widths were set with the rail_drop row: the network that the script writes, solved by
``scripts/rail_drop.py`` with the maximum sheet resistances of the SG13G2 process specification
(section 2.13, scaled to 85 C), gives 0.0104 mV between the extreme vdda taps and 0.0084 mV on vss
against 0.05 mV (``make array-layout`` with the script as committed beside this section). The
rails are 4 um (PMOS) and 8 um (NMOS) wide and the trunks 8 um and 16 um; vias are not in the
network, so the widths hold the figure near a quarter of the limit. The strap widths leave little
to spare for a slip: PMOS trunks ten times narrower give 0.053 mV, NMOS trunks ten times narrower
0.054 mV, NMOS rails ten times narrower 0.041 mV and a missing centre trunk 0.031 mV. The kit's
KLayout deck finds no error on the two grids (``make array-drc``, one thread, 21 s), apart from the
chip-level density rules, which fail because no fill is drawn (Metal1 7%, Metal2 7%, Metal3 25%,
Metal4 and Metal5 under 1%, TopMetal2 8%). Antenna rules were not run.

A first drawing used four PMOS units of 5 fingers of 10.5 um, which did not match the schematic. The
schematic was tried with 20 fingers of 10.5 um: the narrower fingers raised the untrimmed full
scale at tt from 2.437 to 2.468 mA and moved the trim code from 6 to 5 (8 to 7 at ss_hot; trim
bench, schematic netlists), and the 80 INL samples of the sign-off run of commit 65d36f7 already
used codes 2 to 13, so the units follow the schematic instead.

Array drawn and matched
-----------------------

The slice is split into two leaf cells so that each can be drawn and matched on its own:
``nictri_ctrl`` holds the latches and switch drivers (54 devices) and ``nictri_switch`` the
switches, cascodes, clamps and dump capacitors (24 devices). ``spice/nictri_slice.spice`` joins
them with the two current sources, which are drawn in the grids. Each leaf has its own Magic script
in ``layout/``:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Drawing
   * - nictri_ctrl
     - 25 x 28.8 um
     - four tiers of NMOS and PMOS rows with tap rows, vddd, vss and clk on full-width Metal3
       rails, the six driver outputs as Metal2 stubs into the switch cell below
   * - nictri_switch
     - 25 x 76.85 um
     - the outp and outn paths as mirror-image columns about the strip centre, the vdump path on
       the centre line, each PMOS cascode as two halves of four 12 um fingers, the buses (vbpc,
       vdda, outp, vdump, outn, vbnc) on full-width Metal3
   * - nictri_casbias
     - 106 x 56 um
     - the sink replica as two rows of 12 fingers, the two 50 x 50 um MIM capacitors over the
       transistors

``layout/nictri_array.tcl`` places the sixteen strips (control cell over switch cell) at a 25 um
pitch between the NMOS grid below and the PMOS grid above, so the buses and rails join by
abutment. Each slice's source runs from its grid pin to its strip's pad through a channel of
Metal5 tracks, one a slice, with Metal4 drops; the script checks that no two drops pass within a
via pad of each other. The two kit buffers sit over the control row at the band centre and drive the
clock rail at its centre. The bias slices sit at both ends, with vbpc straight onto its bus, vbnc
and vdda down short Metal4 jogs, vss round the cell's outer side to the NMOS grid's outer trunk,
and ibnc and ibpc joined under the NMOS grid. vdda reaches the switch row from the PMOS grid's two
outer trunks and vss reaches the switch and control rows from the NMOS grid's centre trunk. The
array is 625.9 x 414.1 um (259,173 um2).

``signoff/nictri_array.toml`` runs the kit's KLayout deck and the match on the control, switch, bias
and array cells, and one row on the array alone, switching_skew. Its run on the committed scripts
(22 December 2026, 5.6 minutes) ended in ``SIGNOFF PASS``: zero DRC errors apart from the density
rules, which need chip-level fill and are not run, and a unique match for every drawn cell. The
dummy strips at the band's ends are not drawn; their devices have every terminal on one rail, so the
match drops them from the schematic.

**Design failure: the PMOS sources were open.** The first match of the array failed with every
PMOS source and its well on a net of their own. Magic had written no cut for the PMOS units'
0.2 um Via3 and Via4 and their 0.62 um TopVia1, because each via area only just held one cut and
the units landed where no cut fitted. The source bars of the PMOS grid were therefore joined to
nothing but their guard rings. The NMOS units' Via3 and Via4 happened to fit; their TopVia1 was
not counted before the fix, and the match could not have told, because the NMOS sources also reach
vss through their guard rings and the substrate. The reading of a flat extraction
recorded in the previous section did not show it, and the rail_drop model, which leaves
the vias out, could not. **Fix:** every supply stack now has via areas that hold a cut wherever they
land (0.7 um for Via3 and Via4, 1.6 um for TopVia1, 4 um for TopVia2), and the match guards it in
CI.

switching_skew is measured by ``benches/skew.sp``, the array alone with its bias from the slice's own
devices and the controls of every slice toggling between -1 and +1: the largest spread of the
sixteen slices' sgp_p and sgn_n crossings after a falling clock edge (``scripts/skew.py``). With the
first drawing of the control cell it was 4.82 ps at tt, 8.34 ps at ss_hot and 4.05 ps at ff_hot
against 10 ps on the extracted array. On the schematic the slices are identical and the spread is 0.

**Design failure: the control cell's wiring was slow.** On the extracted array with the first
drawing of the control cell, the switch gates crossed 430 to 440 ps later after the falling clock
edge than on the schematic (skew bench at tt: sgn_n 617 against 181 ps, sgp_p 650 against 220 ps).
A deck of the control cell alone (tt, the drivers loaded with 30 and 15 fF) found the cause: 582 ps
to sgn_n extracted, 212 ps on the schematic and 173 ps for the extracted cell without its 182
wiring capacitors. Its nets ran on long Metal3 tracks across the cell, which put 6.1 fF between
clkb and clkd, 5.3 fF on clk and 4.1 fF between lp_q and ln_q against gates of a few tenths of a
fF. **Fix:** the cell was drawn again with the same devices: the latches, select gates and clock
inverters reordered along the cell so that each net's landings lie closer together, a net's
feed-throughs between tiers on one column, tracks that overlap in x at least 0.7 um apart, and the
two clocks on the outer tracks of the latch channel with the latch nodes between them. The total wiring capacitance of the busiest nets fell from 14.9 to 6.9 fF
(clkd), 13.7 to 9.6 fF (clkb), 12.9 to 5.9 fF (lp_q) and 11.9 to 8.2 fF (ln_q), read from the
extracted netlists of the two drawings. In a deck of one slice with the schematic switch cell as
the drivers' load (tt, 50 ps clock edges, run outside the project), sgn_n crosses 375 ps after the
falling edge with the new drawing, 465 ps with the first and 233 ps on the schematic; without its
wiring capacitors the new drawing gives 198 ps, so what is left is wiring, not diffusion.

**Design failure: the clock buffers' drops made one slice late.** The first run of the skew bench
with the new control cell gave 7.99 ps at tt and 15.43 ps at ss_hot. Slice 8 was the late one, by
15 ps on the slow rising edge of sgp_p at ss_hot (1936 against 1921 ps): the three Metal4 drops
from the clock buffers to the clk, vddd and vss rails cross the control cell of that strip alone,
and added 0.12 to 0.2 fF to its clkb, clkd, lp_q and ln_q (extracted netlist, slice 8 against
slice 9). The new cell's tracks lie under those drops where the first cell's did not. **Fix:**
every other strip gets the same three Metal4 lines over its control cell, each a stub on its own
rail, so that every slice sees the same wiring. The spread at ss_hot fell to 7.42 ps. What remains
is the TopMetal2 trunks that cross the switch row of slices 8 (the vss centre trunk) and 11 (the
east vdda trunk), 5 to 7 ps on the slow edge at ss_hot.

The sign-off run of ``signoff/nictri_array.toml`` on the redrawn control cell and the stubs
(22 December 2026, 4.4 minutes) ended in ``SIGNOFF PASS``: zero DRC errors, a unique match for
every drawn cell, and switching_skew on the extracted array 4.43 ps at tt, 7.42 ps at ss_hot and
3.86 ps at ff_hot. In the same bench at tt the first crossings after the edge at which every slice
goes from -1 to +1 are 424 ps for sgn_n and 479 ps for sgp_p on the extracted array, against 181
and 220 ps on the schematic (``signoff sim ... skew --schematic``); the rest of the gap is the
control cell's remaining wiring and the clock spine's. Settling, function and vdump are not run on
the extracted array yet (below).

The benches of ``signoff/nictri.toml`` still simulate the schematic array with its estimated wire
loads. The extracted array has every finger and every dummy finger as a device of its own (2,875
devices), and the trim search at tt took 52 s on it against 24 s on the schematic (the trim bench's
deck with the extracted array in place of the schematic one, run outside the project). It
trimmed to code 5 with an untrimmed full scale of 2.4602 mA, against code 6 and 2.4374 mA on the
schematic, and 2.3882 mA after trim. At that cost the 80 INL samples do not fit CI, so merging each
unit's fingers and dropping the shorted dummies from the simulated netlist comes first.

Magic's extraction in the sign-off is capacitance only. ``make array-rc`` runs the INL bench at tt
without mismatch on the drawn array twice (``layout/nictri_array_inl.toml``, the bias cells on their
schematics): once extracted with capacitance only, and once with wire resistance as well. On the
redrawn control cell, before the clock stubs were added (which carry no DC current), the two runs
gave:

.. list-table::
   :header-rows: 1

   * - Extraction
     - Untrimmed full scale
     - Trim code
     - Trimmed full scale
     - INL
     - Worst code
     - Run time
   * - capacitance
     - 2.4602 mA
     - 5
     - 2.3882 mA
     - 0.176 LSB
     - -7
     - 3.2 min
   * - capacitance and resistance
     - 2.4823 mA
     - 5
     - 2.4106 mA
     - 0.260 LSB
     - +11
     - 18.2 min

The wire resistance moves the INL by 0.084 LSB and the full scale by 0.9% before trim, and the
trim still lands inside the row at the same code. The run times are those of the whole command,
extraction included. The cause of the higher full scale was not traced. The resistance run cannot be part of CI at 18 minutes a sample.

INL against the stretch row
---------------------------

inl_stretch asks for 1 LSB. In the sign-off run of commit 65d36f7 (INL bench, schematic netlists,
20 mismatch samples a corner) the INL was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Standard deviation
     - Worst
   * - tt
     - 0.61
     - 0.25
     - 1.23
   * - ss_cold
     - 0.69
     - 0.26
     - 1.39
   * - ss_hot
     - 1.05
     - 0.28
     - 1.84
   * - ff_hot
     - 0.58
     - 0.23
     - 1.10

16 of the 80 samples exceed 1 LSB. Two parts have to go. The systematic part is the output
impedance: without mismatch the INL is 0.17 LSB at tt, and the higher mean at ss_hot, where z_sink
and z_source are lowest, is that part growing. The revised section, whose impedances meet their
rows, gave 0.006 LSB at tt without mismatch. The random part scales with sigma(I)/I, that is with
one over the square root of the source area. Bringing the worst tt sample from 1.23 to 0.8 LSB, a
margin for the other corners once the systematic part is gone, takes 1.54 times less sigma, so
about 2.4 times the area of both sections: about 530 um2 for each PMOS source and 3,400 um2 for
each NMOS sink, and the grids grow by the same factor. The other route is calibration: a small trim
of each slice's current (for example 3 bits of 0.1%), set once against one reference slice at
test or start-up, removes the random part without the area, at the cost of a comparator, the
per-slice trim devices and a calibration sequence. Neither was built.

Decoder place and route
-----------------------

The decoder is placed and routed by the stock OpenROAD flow of the kit (ORFS, platform
ihp-sg13g2). ``make flow`` runs ``flow/run_flow.sh build/flow``, and the ``flow`` bench of
``signoff/nictri.toml`` runs the same script into its own folder. The script runs the flow stages
one at a time on one thread, then times the routed design (``6_final.odb`` with the flow's extracted
``6_final.spef``) in one OpenROAD session for each Liberty corner, with a derate of 0.95 early and
1.05 late. It prints the figures as ``name = number`` and exits non-zero when a stage fails, a
report is missing or a slack cannot be read. The flow's log is ``flow.log`` in the run folder, and
the reports of each corner are under ``timing/``.

The constraints are in ``flow/nictri_decoder.sdc``:

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - clk
     - 10 ns period
   * - code, rst_n
     - input delay 3 ns max, 0.1 ns min, driven by sg13g2_buf_4
   * - pos, neg, dmp, ovr
     - output delay 6 ns max, -0.65 ns min, 20 fF load

The maximum output delay makes the outputs settle 1 ns before the falling edge, while the slice
latches are open. The minimum output delay keeps them still until 0.65 ns after clk rises at the
pin: the latches close up to 0.55 ns after that edge (``latch_close`` in the SDC), and 0.1 ns is
margin.

The budget of 0.55 ns is held by the project row latch_close of ``signoff/nictri_array.toml``. Its
bench (``benches/latch.sp``, the array alone as in the skew bench, measured by
``scripts/latch.py``) times, after each rising edge at the clk pin, the later of each slice's clkb
falling and clkd rising through mid-supply, which closes the latch's transmission gate. On the
extracted array (``signoff sim signoff/nictri_array.toml latch``) the latest slice closes 318 ps
after the edge at tt, 510 ps at ss_hot and 227 ps at ff_hot. ss_cold is not a corner of that
configuration; an earlier form of the deck, which saved slices 0, 8 and 15 only, run at ss_cold
through a copy of the configuration outside the project, gave 510 ps there too. The first budget of 0.5 ns, set before the measurement, was 10 ps short at the slow
corners, so it was raised to 0.55 ns. With it the flow gave the same figures as below, because the
outputs already changed 0.811 ns after the edge at the fast corner. Asserting rst_n clears the outputs through the registers' asynchronous reset, so the path
from rst_n to the outputs is false. Its release is checked as recovery and removal at the
synchroniser.

The die is 130 um by 130 um with a core of 90 um by 90 um inside the stock power ring. The settings
that mattered are in ``flow/config.mk``:

* ``CORNERS = slow fast`` with the kit's own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
  files, so that hold is repaired at the fast corner and setup at the slow one.
* The derate is in the SDC as well, so the flow repairs against the same margins that the bench
  reports. Without it, an earlier run met hold at the slow corner by only 45 ps.
* ``HOLD_SLACK_MARGIN = 0.1`` ns, ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 60`` um for the
  kit's fanout limit of 8.
* Routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a global-routing layer
  adjustment of 0.3.
* Fill with sg13g2_fill_1 and sg13g2_fill_2 only.

``make flow`` on commit 8ce6d3a took 1.7 minutes and gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - setup slack (ns)
     - 1.709
     - 3.030
   * - hold slack (ns)
     - 0.289
     - 0.122
   * - recovery slack (ns)
     - 6.434
     - 6.762
   * - removal slack (ns)
     - 0.468
     - 0.184

Detailed routing ended with 0 violations. The routed block has 360 cells with 5,942 um2 of area
(76% of the core), 105 of them sg13g2_dlygate4sd3_1 hold cells, two on almost every output. The
outputs change no earlier than 0.811 ns after clk rises at the fast corner and settle by 2.291 ns at
the slow corner. The worst hold path at the fast corner is the reset synchroniser's second stage.

Note that both corners read the one extraction that the flow makes with the platform's single set
of extraction rules, and that
the benches of ``signoff/nictri.toml`` still simulate the unplaced decoder from ``mk/decoder.mk``,
which has no hold cells. The flow's ``make lvs`` fails as installed and was not used, and the GDS was
not checked against the kit's DRC rules.

Hold repair stopped at the buffer limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the derate in the SDC and a hold margin of 0.1 ns, the flow failed after clock tree synthesis
with ``RSZ-0060 Max buffer count reached``. Before repair 62 endpoints missed hold, the worst by
0.247 ns (neg[15]), and every output needs about two delay cells to wait for the slice latches.
``repair_timing`` allows 20% of the design's instances as new buffers by default, and stopped at
101. **Fix:** ``SKIP_CTS_REPAIR_TIMING = 1``, and ``flow/post_cts.tcl`` (``POST_CTS_TCL``) repairs
timing with ``-max_buffer_percent 100`` on propagated clocks, then legalises the placement. It
inserted 105 hold cells, and the repair after global routing found no further violations.

Real-number model
-----------------

``model/nictri_model.sv`` models the 16 slices and their load in SystemVerilog reals, for the tone
and the logic benches that a transistor run cannot carry. Each output is one node held at 600 mV
through the receiver's 50 ohm. A slice puts its state current on each output (its source current
into the output it drives, its sink current out of the other, nothing in dump), a conductance to
``v_ref_v`` and a capacitance. The node obeys C dV/dt = I - g (V - v_ref) - (V - 0.6 V) / 50 ohm,
where I, g and C are the sums over the slices in their present states. A slice in dump also puts its
dump capacitor on each output. When it leaves dump, the capacitor keeps the voltage of that
instant, and when it comes back it shares its charge with the output.

Each slice latches its controls on the falling edge of ``clk`` and switches after its own
``delay_ps``. The parameter file has one delay for each slice, so every kind of transition of a slice
uses it. At the switch each output takes the charge q0 + cx (V_from - V_to) of that transition and
output. V_to is the output's own voltage, and V_from that of the node its arriving section comes
from: the other output for a change between +1 and -1, and vdump for any change into or out of
dump. vdump is taken as ``v_ref_v``, because the model does not follow it. The charge is conserved across the change of capacitance, so the output voltage jumps
only by the delivered charge and by the dump capacitor's share.

The outputs are advanced on a fixed 10 ps grid. Between two events the currents are constant, so the
model uses the exact solution of the node equation, an exponential towards the final value, and
its exact integral for the charge into the loads. A switch splits the step at its own instant, so
the delays are not rounded to the grid. The step therefore sets only the grid of the output
waveforms, 5 or 6 points in the load's time constant of 50 to 60 ps. With the step at 1 ns in a copy
of the model, the typical file gave the same SFDR to four decimals, in 3 s against 20 s.

Tone bench
~~~~~~~~~~

``model/tone_tb.sv`` drives the decoder RTL with the codes of ``scripts/tone_codes.py`` (2000
samples of 15.5 sin(2 pi 45.05 MHz n / 100 MHz) with one level of uniform dither from a fixed seed,
rounded and clamped to +/-16) and the model with the decoder's outputs. Before the tone it settles
the model at +16 and at -16 for eight periods each. fs_model_ma is half the difference of the two
settled periods, and fs_error_pct compares it with ``fs_ma`` of the parameter file.

The bench averages the differential current over each code's own period. That period starts at the
falling edge that launches the code plus the mean slice delay, so a delay common to every slice
does not show as error. The ideal level of code c is c x fs_model_ma / 16. This is the endpoint
gain, and the endpoint offset is left in because it falls in the DC bin, which the measurement
leaves out. ``scripts/sfdr.py`` reads the record of ideal level and error, checks that the ideal
levels peak in the tone's bin 901, and divides the tone's amplitude by the largest error bin from
DC to 50 MHz, DC and bin 901 left out. The record is coherent, so no window is applied.

Run it with ``make model-tone PARAMS=FILE``. The two parameter files in ``tests/cases`` were typed
for the tests and are not measurements, so the figures below say nothing about the circuit.

.. list-table::
   :header-rows: 1

   * - Parameter file
     - fs_model_ma
     - sfdr_db
     - Largest spur
   * - ``model_params_ideal.txt``
     - 2.4000
     - 90.3
     - bin 997, 49.85 MHz
   * - ``model_params_typical.txt``
     - 2.3995
     - 64.3
     - bin 703, 35.15 MHz (third harmonic)

The ideal file's figure is set by the load. Each step settles with a time constant of 56 ps, so a
period loses about 0.6% of its step. That is linear, and its share at the tone falls in the tone's
own bin, but it also filters the dither and the rounding into the other bins. On the typical file the
third harmonic comes from the transition charges and from the output capacitance that follows the
code, which makes the lost share of each step depend on the code. With every transition charge set
to zero the typical file gave 74.3 dB. With the capacitance also made equal in every state and no
dump capacitor it gave 79.4 dB (both runs with the 1 ns step).

Logic bench
~~~~~~~~~~~

``python3 benches/logic.py`` runs two Icarus benches and prints their figures. ``tests/logic_tb.sv``
drives the decoder and the model with ``model_params_ideal.txt`` through all 64 codes upwards and
downwards, the clamped codes next to one another, 128 pseudo-random codes and two resets asserted
in the middle of the run, one before and one after the falling edge. After each rising edge it
compares the decoder's outputs, ``ovr`` included, with the rule that slice k is selected when
\|code\| > k. 4.5 ns after each falling edge it compares the model's settled current with the level
of the controls that the slices latched. ``tests/reset_tb.sv`` starts the decoder with clock, reset
and code all unknown, asserts reset and counts the output bits that are X or Z at any check until
the first code arrives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Clean tree
     - With ``decoder_magnitude_6bit.patch``
   * - failures
     - logic_bench
     - 0 of 567 checks
     - 16
   * - unknown_outputs
     - logic_reset
     - 0 of 49 bits
     - 0

Model parameters from the transistors
-------------------------------------

The real-number model reads its figures from ``model_params.txt``, which the model bench
(``benches/model.py``) writes in its run folder at every corner and mismatch sample. The bench runs
four ngspice decks one after another, on one thread, through the header and netlists that signoff
hands it:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Figures
     - Run time at tt
   * - levels.sp
     - whole macro in the DC fixture, trim search, then the 33 codes
     - trim_code, fs_ma, each slice's source and sink current
     - 66.3 s
   * - slice_ac.sp
     - one slice with its own bias blocks, each output through 50 ohm at 0.66 V and 0.54 V, then
       the other way round, AC at 1 kHz and 45 MHz in each state
     - conductance and capacitance of each state, dump_cap_ff
     - 4.0 s
   * - slice_tran.sp
     - the same slice clocked at 100 MHz through dump, +1, -1, dump, -1, +1, dump at both voltage
       pairs
     - q0 and cx of the 12 transitions
     - 18.5 s
   * - array_tran.sp
     - whole macro clocked at 100 MHz, every slice from -1 to +1 and back
     - slice delays
     - 25.1 s

The whole bench took 114 s at tt (1 minute 55 seconds under ``signoff sim`` with ``-j 1``), and 118
to 137 s at ss_hot without mismatch and with two samples. The locked rows run it 36 times (8
samples at 4 corners and 4 plain runs), about 80 CPU-minutes, and the levels deck is 55 to 65% of
each run because its code steps fall back to gmin stepping (see above).

Each record is measured as follows.

* **Slice currents.** Code k to k + 1 turns slice k from dump to +1, so the step in I_P is its
  source current and the step in -I_N its sink current. The steps from code -k to -k - 1 give the
  same for -1, and the file holds the mean of both sides. The sides differ by 0.05 nA at tt without
  mismatch and by up to 0.21 uA in the ss_hot samples. Note that the steps are read at the fixture's
  output voltages (each output through 50 ohm to 600 mV), so they already hold the output
  conductance's share at those voltages. A model that adds g (V - 0.6) on top counts that share twice,
  about 0.9 uA at full scale at tt.
* **States.** The admittance is Y = -I / V at the output node, g is its real part at 1 kHz and
  C = Im(Y) / (2 pi f) at 45 MHz. A straight line through the two voltages gives the figure at
  0.6 V. The array's output bus load (150 fF on each output in the schematic array) is not part of
  the slice figures.
* **Transitions.** q is the charge delivered into the output from the falling clk edge to 0.1 ns
  before the next edge, less the charge of an ideal step at the current's 50% crossing. The timing
  of the step is the delay's job, so q holds only what an ideal step would not carry. q = q0 + cx
  (v_from - v_to) is fitted over the two voltage pairs. v_to is the output's voltage, and v_from is
  the voltage of the node that the arriving section comes from: the other output for a change
  between +1 and -1, and vdump for any other change.
* **Delays.** Each delay runs from the falling clk edge at the macro's pin to the 50% crossing of
  the summed output current I_P - I_N, averaged over the -1 to +1 and +1 to -1 edges. Each slice is
  offset by the mean crossing of its switch gates (sgp_p, sgn_n) less the mean over all slices,
  because the slices' currents cannot be told apart on the shared outputs. The schematic array,
  which signoff/nictri.toml simulates, gives every slice the same delay. Mismatch spreads them by
  19 to 32 ps at tt and 33 to 60 ps at ss_hot.
* **Dump capacitor.** The kit's cap_cmim of the size that nictri_switch gives its dump capacitors
  is measured alone at 45 MHz.

The parameters at tt without mismatch, from the schematic netlists, are below (model bench run by
``signoff sim signoff/nictri.toml model --corner tt --samples 0 -j 1``, with ``--params-only``
added to the bench's command). The whole file is kept as ``tests/cases/model_params_tt.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trim_code
     - 6
   * - fs_ma
     - 2.38953 mA
   * - slice source current
     - 74.514 to 74.538 uA (mean 74.528)
   * - slice sink current
     - 74.795 to 74.858 uA (mean 74.818)
   * - slice delay
     - 742.3 ps, every slice
   * - dump_cap_ff
     - 6.32 fF

.. list-table::
   :header-rows: 1

   * - State
     - g_outp (uS)
     - g_outn (uS)
     - C_outp (fF)
     - C_outn (fF)
   * - +1
     - 0.959
     - 0.887
     - 86.7
     - 94.3
   * - -1
     - 0.887
     - 0.959
     - 94.3
     - 86.7
   * - dump
     - 0.773
     - 0.773
     - 88.1
     - 88.1

.. list-table::
   :header-rows: 1

   * - Change
     - q0 outp (fC)
     - cx outp (fF)
     - q0 outn (fC)
     - cx outn (fF)
   * - +1 to -1
     - 35.53
     - 2.34
     - -14.62
     - 0.64
   * - -1 to +1
     - -14.80
     - 0.68
     - 35.76
     - 2.30
   * - +1 to dump
     - 23.10
     - -2.18
     - -7.40
     - -3.96
   * - -1 to dump
     - -7.41
     - -3.96
     - 23.05
     - -2.24
   * - dump to +1
     - -1.58
     - 1.09
     - 6.27
     - 1.18
   * - dump to -1
     - 6.08
     - 1.35
     - -1.67
     - 0.73

The large q0 of a change between +1 and -1 is the slow tail of the current step at the output that
the source leaves and the sink arrives at, the same tail that the settling row misses. The cx
values come from two voltage pairs only. A trial of the slice deck at tt with a largest time step of
20 ps in place of 10 ps moved them by up to 0.7 fF, so read them to about that accuracy.

After writing the file, the bench writes the tone's codes (seed 1), compiles the decoder RTL, the
model and its tone bench with Icarus, plays the tone on the file and prints fs_model_ma and
fs_error_pct (the model's full scale against fs_ma, the transistors' at the same corner, sample and
trim code), then sfdr_db from ``scripts/sfdr.py``. The model adds g (V - 0.6) to the slice currents
as they are read, so the conductance's share is counted twice, as noted above. That is not corrected
yet.

First figures of the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/nictri.toml model --samples 0 -j 4`` ran the bench at the four corners without
mismatch, and ``signoff sim signoff/nictri.toml model --corner tt`` at tt with the eight mismatch
samples of the sfdr row. The parameters come from the schematic netlists, so every slice has the
same delay without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_code
     - fs_error_pct
     - sfdr_db
     - Largest spur
   * - tt
     - 6
     - -0.074
     - 61.60
     - 35.15 MHz
   * - ss_cold
     - 11
     - -0.088
     - 59.29
     - 9.9 MHz
   * - ss_hot
     - 8
     - -0.188
     - 61.47
     - 35.15 MHz
   * - ff_hot
     - 4
     - -0.064
     - 59.44
     - 35.15 MHz

The eight tt samples gave 57.79 to 66.98 dB, three of them under 60 dB. In the sign-off run of
commit 2d60fcb (``.ci/run`` on a clean clone, 8 samples at each corner) the 32 samples gave 56.02
dB (ff_hot sample 2) to 66.98 dB, 17 of them under 60 dB. The worst sample of each corner was
57.79 dB at tt, 57.94 dB at ss_cold, 58.60 dB at ss_hot and 56.02 dB at ff_hot. model_agreement is met at
every corner. sfdr is missed at ss_cold and ff_hot without mismatch and in three tt samples, and no
attempt has been made on it yet. The largest spur is the third harmonic of the tone at 35.15 MHz at
three corners. The transition charges are the largest dynamic term in the file, up to 36 fC for a
change between +1 and -1, which the parameter notes above read as the slow tail of the current step
that the settling row also misses. A section that settles in time is therefore the first candidate
for this row as well.

Two faults of the model's first cut were found in a reading of the model and its parameter bench
after the sign-off run above, and are not mended yet, so the sfdr figures above carry them:

* The dump capacitor is counted twice. The slice's AC deck measures the dump state with the kill
  switches on, so the dump state's c_outp_ff and c_outn_ff already hold the dump capacitor, and
  the model adds dump_cap_ff (6.3 fF at tt) on top for every slice in dump. The model should keep
  the state capacitances as measured and use dump_cap_ff only for the charge that the capacitor
  brings back when it rejoins its output.
* The output conductance is counted twice, as the parameter notes above say: the slice currents are
  steps of levels read at the fixture's output voltages, and the model adds g (V - 0.6) to them.
  The slice currents should be referred to 0.6 V with each level's conductance before they are
  written.

Both change the code-dependent part of the output, so the sfdr figures must be taken again once
they are mended.
