Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below
is a case that was worked through step by step, with the fix that the design carries and the test or
run that covers it. The second part holds the cases of a later reading of the plan, the third the
review of the section revision, and the last a reading of the revised section itself.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With the cascode above the switch, the switched node follows its output and carries
       C x (V_outp - V_outn) across at each sign change, a third harmonic near -55 dB at 45 MHz.
     - serious
     - Each section is ordered current source, three-way switch, one cascode for each destination.
       An idle path is clamped to vdump so its cascode stops at once (see the design notes).
     - Project row ``swap_cx`` on the one-slice swap bench (``benches/swap.sp``): +1 and -1
       alternate with the outputs at 600 mV plus and minus 0, 30 and 60 mV, one run with only the
       source section flowing and one with only the sink section, at every corner. Budget 7.5 fF.
       Met at tt, ss_cold and ff_hot (6.6 to 7.3 fF), missed at ss_hot (70.4 fF), where the idle
       cascodes conduct from vdump (design notes, and ``swap_cx`` in ``signoff/pending``). The
       transistor-level tone waits for the model.
   * - DR2
     - Saturation voltages grow by 1.34 (PMOS) and 1.52 (NMOS) from -20 to 85 C, so a stack sized
       cold loses its margin at ss, 85 C, 1.08 V.
     - serious
     - The locked corner ss_hot. Stack margins are sized there, switch thresholds at ss_cold.
     - The trim and zout benches print Vds - Vdsat of the six stack devices of slice 0 at code +16
       (``margin_*``) at every corner. At ss_hot the PMOS source and cascode keep only about 25 and
       30 mV, against 50 mV; this is open with z_source.
   * - DR3
     - The PMOS headroom follows vdda while the NMOS headroom does not, so z_ratio moves about
       three times across the supply range.
     - serious
     - vbpc is referenced to vdda, so the supply change falls on the PMOS cascode.
     - Project row ``z_ratio_supply`` (zout bench over vdda 1.08, 1.2 and 1.32 V at -20 and 85 C, at
       ss_cold and ff_hot, limit 1.15). Missed and listed, since the sink sections are too low.
   * - DR4
     - 0.1 mV of rail drop between slices moves a source by 0.1%, and a capacitance-only extraction
       cannot show it.
     - serious
     - Straps fed from both ends and the centre, sized for 0.05 mV.
     - Project row ``rail_drop``: ``layout/nictri_array.tcl`` writes the strap network that it
       drew (TopMetal1 rails, TopMetal2 trunks fed at both ends, at the west and east dummies and
       the centre), and ``scripts/rail_drop.py`` solves it with each unit's share of the slice
       current: 0.0104 mV between the extreme vdda taps and 0.0084 mV on vss, with the maximum
       sheet resistance at 85 C. Vias are left out of the network. The planted fault
       ``trunk_width_slip`` (PMOS trunks typed 0.8 um) gives 0.053 mV and fails the row. The
       resistance extraction that would show the INL's shift is not run yet.
   * - DR5
     - A trim search through the registered decoder reads zero at every step and ends at code 15.
     - serious
     - The search holds the slice controls with DC sources and clk low. A decoder-driven bench runs
       it first in a DC deck of the same cells. It stops on a reading at code 8 outside 15% of
       2.4 mA, an asymmetry over 1% or a residual over 1%, and never leaves 0 to 15.
     - ``tests/test_trim_search.py`` plants every slice in dump and requires the search to stop.
       Every trimmed bench prints ``trim_code`` and ``ifs_ma``.
   * - DR6
     - A 57 ps gradient of switching instants across the array fails the SFDR row.
     - serious
     - A latch in each slice, transparent while clk is low, and one clock spine of equal branches.
     - The settling bench times from the falling clk edge at the array. The spread of switching
       instants needs the extracted array (``switching_skew`` in ``signoff/pending``).
   * - DR7
     - The 1 Mohm reference shunt takes 1.6% of the reference and can push the untrimmed current out
       of the trim range.
     - minor
     - The mirror ratio is centred for the shunt and the stack offsets.
     - Project row ``trim_range``: the code chosen at every corner and sample lies from 2 to 13.
   * - DR8
     - Dump switches put channel charge on vdump; a 0 to +/-16 step can move an undecoupled vdump
       out of its window.
     - minor
     - vdump is held by a push-pull follower and 9.6 pF.
     - Project row ``vdump_excursion``: the decoder-driven transient through 0, +15, 0, -15
       prints the largest move of vdump (limit 10 mV) and its settled levels, at every corner.
       Missed, 17.2 mV at tt to 26.7 mV at ss_hot; three attempts are in the design notes.
   * - DR9
     - Code -32 negated in 6 bits selects nothing.
     - minor
     - The clamp works on the sign-extended 7-bit value.
     - ``tests/test_decoder.py`` sweeps all 64 codes against a typed table; the function bench
       includes -32, -17, +17 and +31; the fault ``decoder_magnitude_6bit``.
   * - DR10
     - An asynchronous reset release can leave neg and dmp both low, so a slice has no path.
     - minor
     - A two-flop synchroniser on rst_n, and the slice selects dump whenever neither pos nor neg is
       set.
     - Project row ``idle_dump``: a slice with pos, neg and dmp all low carries at least 60 uA in
       each section into vdump at every corner. The planted fault ``dump_cascode_label`` (the
       NMOS dump cascode's gate labelled vbpc) fails it at tt, ss_cold and ss_hot with 53, 2.4 and
       8.8 uA (idle bench, schematic netlists). Recovery and removal slack wait for the flow.
   * - DR11
     - The run caps added up to more than 30 minutes on 8 cores.
     - minor
     - Each bench sets ``minutes``; the faults aim at short benches.
     - Every bench sets ``minutes``. The run of ``.ci/run`` on a clean clone of commit e816054,
       started at 17:41 UTC on 22 December 2026 on 8 cores with nothing else running, took 56
       minutes: 3 in the tests and 53 in the sign-off run, against the aim of 30; the run of
       commit 65d36f7 an hour before took 55. Shares of the sign-off's run time in the run of
       65d36f7, summed over each bench's runs from each run folder's first and last file times
       (408 run-minutes with eight at a time; 409 in the later run):
       inl 279 (80 samples, 3.5 minutes each), function 51, settling 21, power 15 (the longest
       single run), zout 15, vdump 13, swap 6, cout 6, trim 2.3, idle and rail_drop under 0.2.
       The benches that did not change since commit 47dd70f took 1.5 to 1.9 times the
       run-minutes of its run (inl 279 against 166, function 51 against 30), so most of the rise
       comes from slower runs of the same decks, not from the project's changes. The settling bench's
       20 ps steps added about 4 run-minutes at equal speed. The CI run of the commit that
       landed before (6d0067a) took 1799 s. The INL samples remain about 68% of the run time,
       each code step falling back to a fresh operating point (``doc/design_notes.rst``), and
       the excess stands in ``signoff/pending`` as ``ci_time``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The slices' latches are transparent while clk is low. The same rising edge launches new
       decoder outputs and closes the latches, so if the array's clock arrives later than the new
       outputs, the next code passes half a clock early with the decoder's skew.
     - serious
     - A hold constraint: the clock delay to the slice latches is budgeted, and the decoder's
       outputs are given a minimum output delay so the hold-slack rows check it.
     - Still open. A transient of the power bench's deck (decoder as the kit's cells, schematic
       netlists) at ff_hot with a 5 ps step and codes alternating between +16 and -16 shows the
       race: the decoder's outputs cross mid-supply 113 ps after the clk pin rises, while the
       slices' latches close 184 ps after it (local clkd in slices 0 and 15), and the latch outputs
       of both slices change 159 to 166 ps after the edge, half a clock early. The fix is the
       suggested one and comes with the flow: a budget for the clock delay to the slice latches
       (184 ps measured at ff_hot; the other corners not yet run) and a minimum output delay on the
       decoder above it, so the hold-slack rows check it and the
       flow's hold repair delays the outputs. It stands in ``signoff/pending`` as ``latch_race``
       and in the reasons of ``hold_slack_slow`` and ``hold_slack_fast``. The function and
       settling benches run the decoder as RTL, whose outputs change 0.4 ns after the edge, and
       do not show it.

Review of the section revision
-------------------------------

The plan gained a revision of the section after the first circuit missed every row that its stack
sets, and a reader with no part in it worked the revision through. Each case below carries the run
that covers it. The revised section is built (commit 98d11b4) but not yet in the array, so the
rows that judge the array still run on the first circuit's section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR12
     - 3.2 Mohm a section with 30 Mohm of idle paths gives 181 kohm on the array.
     - serious
     - At least 4 Mohm active and 60 Mohm idle a section.
     - Comparison decks, one slice, every path in every state: the revised section gives 47 to
       137 Mohm active and 146 to 500 Mohm idle at the four corners; on the array (zout, commit
       98d11b4) z_sink 4.2 to 5.4 Mohm and z_source 3.8 to 10.3 Mohm. The section bench that prints
       these in CI comes with the revised section.
   * - DR13
     - One mismatch draw is judged at every corner, and gm/Id is highest at ss_cold.
     - serious
     - Source areas sized at ss_cold.
     - sigma(I)/I of the revised section at ss_cold from the kit's mismatch figures and its gm/Id:
       0.119 % (PMOS, 1920 um2) and 0.134 % (NMOS, 2400 um2). INL with 20 samples at every corner
       was run on the first circuit only; on the revised array the nominal INL at tt is 0.006 LSB.
   * - DR14
     - A booster on a path that goes idle rails and must slew back at every turn-on.
     - serious
     - Boosters only on nodes that always carry the section's current.
     - The revised section's boosters sense ps and ns, which carry the section's current in every
       state. Phase margin 87.7 to 91.2 degrees at the four corners by series injection at each
       booster's input in states +1, -1 and dump (comparison decks); start-up from a 200 ns supply
       ramp at the four corners. The stability bench comes with the revised section.
   * - DR15
     - Switch gates that turn on from a rail kick it by their gate charge.
     - serious
     - Budget each such rail's kick by charge, capacitance and recovery.
     - rp takes about 21 fC a turn-on on 3 pF (7 mV), rn gives about 13 fC on 4.5 pF (3 mV),
       recovering with time constants near 31 and 64 ns. The mean of that charge made a section's
       current follow its activity; the constant-activity dummies hold it (design notes). The
       recovery is what leaves function_tt at 10.2 LSB on the revised array: open.
   * - DR16
     - A bleed holds an idle node near its level only with several uA, and the dump paths' charges
       must cancel within 7 %.
     - serious
     - Budget each state-changing node's time constant and the dump charge.
     - The revised section has no node between a switch and its destination. Charge into vdump:
       6.6 to 9.5 fC a slice entering dump against 2 fC; vdump_excursion 15.6 mV at tt on the
       revised array. Open.
   * - DR17
     - 80 mV on every saturated device does not fit.
     - minor
     - 50 mV, and as much as the impedance needs.
     - The trim and zout benches print every stack and booster device's margin. Revised array at
       ss_hot: 50, 60, 62 and 125 mV on the PMOS source, PMOS switch, NMOS sink and NMOS switch.
   * - DR18
     - Two unlike boosters make z_ratio a ratio of two gains.
     - minor
     - Shown over every corner and supply.
     - zout and z_ratio_supply: on the revised array 1.09 to 1.10 at the slow corners, 1.43 at tt
       and 2.12 at ff_hot, the source impedance following vdda. Open, with three attempts in the
       design notes.
   * - DR19
     - The drivers' weak sides at vddd 1.08 V set much of the transition.
     - serious
     - Drivers sized at ss_cold with vddd at 1.08 V; settling at the supply crossings.
     - One section at ss_cold: 0.2 % after 1 ns. At tt with vdda 1.32 V and vddd 1.08 V the step
       was 50 % off after 1 ns until the source drivers' on side moved to the vdda domain (2.5 %
       after). Settling on the revised array at tt is 5.36 ns: open.

Third reading
-------------

The revised section's plan, with the first-cut figures of the chosen candidate, was read against
the specification by a reviewer with no part in it, who checked single devices of the kit in
ngspice. Findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The level budget was compared per slice against an array figure, and a recovery of 40 ns
       against a 10 ns period lets a toggling code build up 4.5 times one event's residual.
     - serious
     - Judge the level error on the array over repeated full-scale steps.
     - The function bench on the revised array (10.2 LSB at tt) shows it. Open.
   * - R2
     - Each turn-on's gate charge never returns to the rail, so a slice's mean current depends on
       how often it toggles, by about 1.3 uA.
     - serious
     - Constant-activity dummy gates.
     - Built and measured: 0.97 uA to 0.02 uA at ss_cold; -0.08 to +0.45 uA over the corners
       with the refined section (design notes).
   * - R3
     - The boosters' output devices have 14 to 41 mV beside rp and rn at 1.08 V.
     - serious
     - Every booster device in the margin print.
     - The trim and zout benches of the revised array print the margins of both boosters' input,
       fold, fold cascode and load devices at every corner.
   * - R4
     - A never-idle NMOS cascode needs 0.62 V with margins against 0.54 V.
     - serious
     - Drop it.
     - Dropped.
   * - R5
     - A sink/source spread of 1.44 cannot be centred within 1.15.
     - serious
     - Reduce the spread before centring.
     - Scaling centred the spread at the four corners (0.82 to 1.16, ideal references), but on the
       array with real references the source follows vdda (spread about 2). Open.
   * - R6
     - Retiming cannot cancel the charge through the dump switches' Cgd (4.4 fC net at ss_cold).
     - serious
     - Matched dummy devices on vdump driven in antiphase.
     - Not built. Open with vdump_excursion.
   * - R7
     - The PMOS stack has no headroom for a smaller common node.
     - serious
     - Reach the carried-capacitance target through the switch's gain, or derive the budget again.
     - Not built. Open with swap_cx.
   * - R8
     - The on PMOS switch's drain-to-well capacitance makes the states' output capacitance differ.
     - minor
     - Measure each state before sizing the dump capacitor.
     - Each state measured at 45 MHz; a switched capacitor per output brought the three states to
       within 0.05 % at tt (12.6 % at ss_cold); cout_variation 3.4 % on the revised array at tt.
   * - R9
     - The PMOS switch has 43 mV at ff, 85 C, 1.08 V.
     - minor
     - Fix with R7 or record it.
     - Recorded; the crossing runs wait for the revised section.
