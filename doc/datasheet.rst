Nictri datasheet
================

Nictri is a 100 MS/s, 33-level tri-level current-steering DAC hard macro for the feedback path of a
continuous-time ADC. You drive it with a 6-bit two's-complement code and a clock, and it returns a
differential current of 150 uA a level into two outputs that your transimpedance amplifier holds
near 600 mV. It runs from 1.08 to 1.32 V and from -20 to 85 C on IHP SG13G2 sg13_lv devices.

Operation
---------

The decoder samples ``code[5:0]`` on the rising edge of ``clk``. Each of the 16 slices then takes
one of three states on the next falling edge, when the latch in every slice opens and passes the
new controls to its switches. The latch closes again on the following rising edge, before the
decoder's outputs move.

.. list-table::
   :header-rows: 1

   * - Code
     - Slices 0 to k-1
     - Other slices
     - I_P - I_N
   * - +k (1 to 16)
     - source into outp, sink from outn
     - dump
     - +k x 150 uA
   * - 0
     - dump
     - dump
     - exactly 0
   * - -k (1 to 16)
     - source into outn, sink from outp
     - dump
     - -k x 150 uA

Codes from +17 to +31 give +16 and codes from -17 to -32 give -16, and ``ovr`` is raised for that
cycle. The latency from the rising edge that samples a code to the output step is half a clock
period, 5 ns at 100 MS/s, plus the switching delay.

``rst_n`` asserts asynchronously and puts every slice in dump. Its release passes through two
flip-flops, so the first code reaches the outputs on the third rising edge after release. A slice
whose controls are all low selects dump, so no section is ever left without a path.

Ports
-----

The IP comes as two views: the analog macro ``nictri`` and the decoder ``nictri_decoder``, which
drives the macro's slice controls.

.. list-table:: nictri
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda
     - supply
     - 1.08 to 1.32 V, the current sources and bias
   * - vddd
     - supply
     - 1.08 to 1.32 V, the slice latches and switch drivers
   * - vss
     - ground
     - the one ground of the macro
   * - clk
     - input
     - 100 MHz clock; the slices switch on its falling edge
   * - iref
     - input
     - 25 uA reference current into the drain of a diode-connected NMOS stacked on a second one,
       so the reference source must hold its current with its output at their two gate-source
       voltages, which are highest at ss_cold, with vdda at 1.08 V
   * - trim0 to trim3
     - input
     - full-scale trim, offset binary, static, at vdda levels
   * - pos0 to pos15, neg0 to neg15, dmp0 to dmp15
     - input
     - slice controls from the decoder, at vddd levels; see the timing below
   * - outp, outn
     - output
     - current outputs, held by the receiver at 0.54 to 0.66 V

The slice controls must respect the latches' window:

.. list-table:: Slice control timing, from the rising edge of clk at the macro's pin
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - latest closing of the slice latches
     - 510 ps (ss_hot and ss_cold), 318 ps (tt), 227 ps (ff_hot)
     - extracted array, row latch_close (at most 550 ps)
   * - earliest change of pos, neg and dmp
     - 650 ps, the decoder's minimum output delay
     - constraint of the routed decoder
   * - latest settling of pos, neg and dmp
     - 4 ns, 1 ns before the falling edge
     - constraint of the routed decoder

The routed decoder keeps its outputs until 0.811 ns after the edge at the fast Liberty corner and
settles them by 2.291 ns at the slow one (flow bench). The decoder netlist that the transistor
benches simulate is Yosys's unplaced netlist, which has no hold cells and changes its outputs 113
ps after the edge at ff_hot, so those benches do not show the latch window.

.. list-table:: nictri_decoder
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the same clock as the macro; the code is sampled on its rising edge
   * - rst_n
     - input
     - asynchronous reset, active low
   * - code[5:0]
     - input
     - two's-complement code, valid 3 ns after the rising edge of clk
   * - pos[15:0], neg[15:0], dmp[15:0]
     - output
     - registered one-hot state of each slice
   * - ovr
     - output
     - the code was clamped in this cycle

The decoder as synthesised, before placement, does not meet the hold requirement above: at ff_hot
its outputs change 113 ps after the rising edge of clk, before the slice latches close, so a new
code reaches the outputs half a clock early (a transient of the power bench's deck at ff_hot,
schematic netlists). Use the routed decoder of the flow bench, which carries the minimum output
delay. No transistor run of the routed decoder driving the array has been made yet, so this stands
open in ``signoff/pending``.

Trim
----

``trim[3:0]`` is offset binary. Code 8 gives the nominal master current, each step adds 1% and the
range is -8% to +7%. With the benches' reference, a 25 uA source with 1 Mohm to ground, the code
chosen at every corner and sample lies from 2 to 13. A reference that delivers the whole 25 uA into
iref needs lower codes, with less margin at ff_hot.

Start only once the bias has settled after power-up or after iref is applied. That settling time
has not been measured. Trim the macro as follows, with clk held low so that the slice latches are
transparent and the slice controls held directly at codes +16 and -16:

1. Read the full scale F = (I(+16) - I(-16)) / 2 at trim code 8. If it is not within 15% of 2.4 mA,
   stop: the reference or the outputs are not connected as they should be.
2. Start from code 0. For each bit from the top (8, 4, 2, 1), set it, read F, and keep the bit if F
   is at most 2.4 mA.
3. If the result is below 15, read F at the next code as well, and keep whichever of the two is
   nearer 2.4 mA.
4. At the chosen code, check that I(+16) and -I(-16) agree within 1% and that F lies within 1% of
   2.4 mA.

The full scale stays within 1% only at the supply and temperature at which the trim was run. A held
code does not keep it there when they change, so repeat the trim at the operating point.

The procedure never sets a code outside 0 to 15. The benches run it on the transistors at every
corner and sample, and every trimmed bench prints the chosen ``trim_code`` and ``ifs_ma``.

The trim bench chose these codes with that reference, without mismatch, in the sign-off run of
commit 2d60fcb (schematic netlists). Over the 20 mismatch samples of each corner in the same run
the INL bench chose codes from 2 (ff_hot) to 13 (ss_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Full scale after trim (mA)
   * - tt
     - 6
     - 2.3895
   * - ss_cold
     - 11
     - 2.3901
   * - ss_hot
     - 8
     - 2.3985
   * - ff_hot
     - 4
     - 2.4056

Characteristics
---------------

The table comes from the sign-off run of ``.ci/run`` on a clean clone of commit 2d60fcb, started
at 00:15 UTC on 23 December 2026 on 8 cores, which ended in ``SIGNOFF OPEN`` for the circuit's rows
and ``SIGNOFF PASS`` for the drawn array. The circuit's figures are simulated on the schematic
netlists, with the array's estimated wire loads. sfdr and model_agreement come from the real-number
model with parameters measured on those netlists. rail_drop is computed from the drawn straps, and
switching_skew and latch_close are simulated on the extracted array. The logic rows come from
Icarus and the flow rows from the routed decoder. Rows that are missed are listed with their
reasons in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corners and samples
     - Unit
   * - full_scale
     - min 2.376, max 2.424
     - 2.39
     - 4 runs, 2.39 (tt) to 2.406 (ff_hot)
     - mA
   * - inl
     - max 2
     - 1.556
     - 80 runs, 0.2716 to 1.556 (ss_hot)
     - LSB
   * - inl_stretch (stretch, missed)
     - max 1
     - 1.556
     - 80 runs, 0.2716 to 1.556, 15 above 1
     - LSB
   * - trim_range
     - 2 to 13
     - 2 and 13
     - 80 runs, codes 2 to 13
     -
   * - settling (missed)
     - max 2
     - 5.094
     - 4 runs, 2.020 (ff_hot) to 5.094 (ss_hot), steps of at most 20 ps
     - ns
   * - z_sink (missed)
     - min 200
     - 50.48
     - 4 runs, 50.48 to 87.19
     - kOhm
   * - z_source (missed)
     - min 200
     - 62.1
     - 4 runs, 62.1 to 319.5
     - kOhm
   * - z_ratio (missed)
     - max 1.3
     - 4.976
     - 4 runs, 1.03 to 4.976
     -
   * - z_ratio_supply (missed)
     - max 1.15
     - 4.976
     - 12 runs, 1.03 to 4.976
     -
   * - cout_variation (tt)
     - max 15
     - 9.555
     - 1 run
     - %
   * - power (tt)
     - max 4
     - 2.506
     - 1 run
     - mW
   * - function_tt (tt, schematic; fails on the extracted array)
     - max 2
     - 1.229
     - 1 run
     - LSB
   * - function (missed at ss_cold)
     - max 2
     - 3.788
     - 4 runs, 0.4876 (ff_hot) to 3.788 (ss_cold)
     - LSB
   * - idle_dump
     - min 60
     - 73.82
     - 4 runs, 73.82 to 79.88
     - uA
   * - vdump_excursion (missed)
     - max 10
     - 26.66
     - 4 runs, 17.22 (tt) to 26.66 (ss_hot)
     - mV
   * - swap_cx (missed at ss_hot)
     - max 7.5
     - 70.35
     - 4 runs, 6.608 (tt) to 70.35 (ss_hot)
     - fF
   * - sfdr (missed, model)
     - min 60
     - 56.02
     - 32 runs, 56.02 (ff_hot) to 66.98 (tt), 17 under 60
     - dB
   * - sfdr_stretch (stretch, missed, model)
     - min 64
     - 56.02
     - 32 runs, 29 under 64
     - dB
   * - model_agreement (model)
     - max 2
     - -0.1875
     - 4 runs, -0.1875 (ss_hot) to -0.064 (ff_hot)
     - %
   * - logic_bench (Icarus)
     - max 0
     - 0
     - 1 run
     - failures
   * - logic_reset (Icarus)
     - max 0
     - 0
     - 1 run
     - unknown outputs
   * - route_violations (flow)
     - max 0
     - 0
     - 1 run
     -
   * - setup_slack_slow (flow)
     - min 0
     - 1.709
     - 1 run
     - ns
   * - hold_slack_slow (flow)
     - min 0
     - 0.289
     - 1 run
     - ns
   * - setup_slack_fast (flow)
     - min 0
     - 3.03
     - 1 run
     - ns
   * - hold_slack_fast (flow)
     - min 0
     - 0.122
     - 1 run
     - ns
   * - rail_drop
     - max 0.05
     - 0.01038
     - drawn straps, no corner bears on it
     - mV
   * - switching_skew (extracted array)
     - max 10
     - 7.423
     - 3 runs, 3.863 (ff_hot) to 7.423 (ss_hot)
     - ps
   * - latch_close (extracted array)
     - max 550
     - 510.0
     - 3 runs, 227.2 (ff_hot) to 510.0 (ss_hot)
     - ps
