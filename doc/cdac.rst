CDAC and summing-node reset
===========================

mb_cdac
-------

mb_cdac is a binary charge-sharing CDAC of seven bits. Bit i has 2^i units of
sky130_fd_pr__cap_mim_m3_1 (1 x 1 um) on each side, with the bottom plates on vss, and bit 6
has one unit more (see MSB trim). While pre is asserted the positive plates are charged to vrefp and the negative
plates to vrefn. par then connects the positive plate to sump and the negative plate to sumn,
and anti connects them crosswise, so that par adds C (vrefp - vrefn) to the differential charge
of the node and anti removes it.

Each plate has its own precharge pair (an nfet and a pfet to its reference) and two mb_boot_gate
switches, one for par and one for anti, with terminal a on the summing node so that no bootstrap
charge is taken from a plate. Every control line enters through its own minimum-pulse filter
(mb_cdac_filter), described below.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Description
   * - sump, sumn
     - summing node
   * - vrefp, vrefn
     - references, 1.35 V and 0.45 V
   * - pre
     - precharge, asserted from c9 fall to c1 fall
   * - par6 .. par0, anti6 .. anti0
     - connection of each bit, from a rising edge to c9 rise; a pulse on the other enable
       of the pair before it is filtered out
   * - vdd, vss
     - supply

Control filter
~~~~~~~~~~~~~~

dac_par[i] and dac_anti[i] are each formed from connect and the previous conversion's decision,
two registers that switch on the same edge. When the decision changes, the enable that was
right last time is high from connect's rise until the decision's fall, about 40 ps at tt and
90 ps at ss. A boot gate passes such a pulse, and the bit then shares charge the wrong way for
its duration.

mb_cdac_filter ANDs its input with a copy of itself delayed by a weak pull-up on a gate load
(a NOR of the two inverted copies), so a high pulse shorter than the delay never reaches the
boot gates. A release passes after two gate delays, so the bits still disconnect at c9 rise
without overlap with the reset. pre is a register output and cannot pulse, but it passes the
same filter so that every control input is treated alike. The filter delays every connection,
which the settling row below accounts for.

.. list-table:: mb_cdac_filter
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Purpose
   * - input inverter
     - 0.42 n, 0.84 p
     - 0.15
     - light load on the logic
   * - delay inverter
     - 0.42 n, 0.42 p
     - 0.15 n, 0.6 p
     - the weak pull-up sets the delay
   * - gate load (nfet, source and drain on vss)
     - 1
     - 1
     - delay load
   * - restoring inverter
     - 0.42 n, 0.84 p
     - 0.15
     - sharpens the delayed edge
   * - NOR, two nfets in parallel
     - 0.42
     - 0.15
     - fast release
   * - NOR, two pfets in series
     - 1.68
     - 0.15
     - drives the two plates' boot gates

The filter was characterised by an exploratory deck (not a signoff bench): mb_cdac_filter from
analog/mb_cdac.spice driving two bit-6 boot gates, fed through 50 Ohm with 100 ps edges.

.. list-table:: Filter delay and longest blocked pulse (exploratory deck, schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - delay, input to output at half supply
     - 0.67 ns
     - 1.15 ns
     - 0.48 ns
   * - output peak for a 0.3 ns pulse
     - 9 mV
     - 8 mV
     - 27 mV
   * - output peak for a 0.4 ns pulse
     - 7 mV
     - 8 mV
     - 0.57 V
   * - output peak for a 0.5 ns pulse
     - 81 mV
     - 8 mV
     - 1.71 V

A pulse must therefore stay under about 0.35 ns at fast_hot, four times the longest pulse
that the registers make at ss.

Unit arrays
~~~~~~~~~~~

Each plate's units are one capacitor instance with m and mult at the unit count. ngspice
multiplies the MIM subcircuit by m, and the MIM in the PDK's combined models, which signoff
loads, divides its mismatch by sqrt(w l mult). It has no mf parameter, and an mf on the
instance is ignored without a message, so an array written with mf draws one unit's mismatch
(see the failure note on the MIM mismatch parameter). The junctions stay per unit, because the
plate devices are unchanged.

The two forms were compared before the change, with the same seeds both ways:

* bare capacitors, 100 arrays each way at typical with mismatch (exploratory AC deck): 64
  separate units gave a sigma of 0.055 % and one instance with m = mult = 64 gave 0.053 %; 8
  separate units gave 0.134 % and one instance 0.169 %,
* the CDAC, ``signoff sim signoff/mitral_beam.toml cdac_weights --corner typical --samples 16``
  on the CDAC before the filter was added, with separate units and with one instance a plate
  (the testbench's own holds and probe were separate units in both).

.. list-table:: Bit weights over 16 mismatch samples, typical (schematic, LSB)
   :header-rows: 1

   * - Bit
     - separate units, mean
     - separate units, sigma
     - one instance, mean
     - one instance, sigma
   * - 0
     - 1.685
     - 0.346
     - 1.606
     - 0.315
   * - 1
     - 3.312
     - 0.312
     - 3.649
     - 0.345
   * - 2
     - 6.678
     - 0.288
     - 6.527
     - 0.254
   * - 3
     - 13.117
     - 0.260
     - 13.091
     - 0.246
   * - 4
     - 26.185
     - 0.115
     - 26.148
     - 0.112
   * - 5
     - 52.205
     - 0.152
     - 52.227
     - 0.111
   * - 6
     - 104.399
     - 0.203
     - 104.435
     - 0.238
   * - MSB margin
     - 1.216
     - 0.657
     - 1.187
     - 0.578

The sigmas agree within the scatter of 16 samples, and the spread comes from the switches
rather than the capacitors: a unit's capacitor mismatch is 0.42 %, which is under 0.01 LSB at
bit 0 and 0.06 LSB at bit 6. The smallest MSB margin was 0.36 LSB with separate units and
-0.14 LSB (one sample) with one instance. The one-instance form is used from here on. It
replaces 254 unit instances with 14 but removes no node, because the combined model's MIM
is a single capacitor.

MSB trim
~~~~~~~~

Bit 6's plates have 65 units on each side while its switches keep the 64-unit size. In the
whole core, with the node at its level at the decisions and read where the comparator's
delayed clock falls, the model's characterisation found the 64-unit bit 6 heavier than the
lower bits together by only 0.10, 0.83 and -0.65 LSB at typical, slow_cold and fast_hot,
against 1 LSB for a binary array, and at fast_hot the model's SNDR missed 43 dB on that
alone (design failure note on the model's SNDR). The extra unit brings the margin to 0.73,
1.43 and -0.08 LSB in the same characterisation (``signoff sim signoff/mitral_beam.toml
sndr --corner NAME --samples 0``, schematic blocks, extracted comparator), so code 127 or 128
can be missing at fast_hot. cdac_weights, which weighs each bit on the CDAC alone from a node
reset to 0.9 V and lets it settle for 10 ns, finds the bit heavier by more, in eighths of its
probe step (Testbenches). Its margin rows are met at every corner, but they do not show that
every code is present in the whole core.

Sizes
~~~~~

The plate devices of bit i are 2^i times the unit slice, so that every unit carries the same
junction. The precharge pair of bit i is 2^i copies of the unit devices. The boot gates scale by
width, and each has a bootstrap sized for its own gate (about three times its gate load).

.. list-table:: Connection switches (one mb_boot_gate for par and one for anti on each plate)
   :header-rows: 1

   * - Bit
     - Units
     - wn = wp (um)
     - wb (um)
     - cb (um)
   * - 6
     - 64
     - 26.88
     - 0.84
     - 8.4
   * - 5
     - 32
     - 13.44
     - 0.42
     - 6.1
   * - 4
     - 16
     - 6.72
     - 0.42
     - 4.45
   * - 3
     - 8
     - 3.36
     - 0.42
     - 3.4
   * - 2
     - 4
     - 1.68
     - 0.42
     - 2.7
   * - 1
     - 2
     - 0.84
     - 0.42
     - 2.3
   * - 0
     - 1
     - 0.42
     - 0.42
     - 2

The unit slice puts six drains on each plate, all with L = 0.15 um:

.. list-table:: Unit slice, one plate
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - ad (um2)
     - pd (um)
   * - precharge
     - nfet_01v8
     - 0.42
     - 0.1218
     - 1.42
   * - precharge
     - pfet_01v8
     - 0.42
     - 0.1218
     - 1.42
   * - par boot gate, main devices
     - nfet_01v8 and pfet_01v8
     - 0.42 each
     - 0.1218 each
     - 1.42 each
   * - anti boot gate, main devices
     - nfet_01v8 and pfet_01v8
     - 0.42 each
     - 0.1218 each
     - 1.42 each

mb_boot_gate derives its drain perimeter from its width (pd = 2w + 0.58), so a gate of n units
has 0.58 um less perimeter per plate-side device than n unit gates. The precharge devices of an
n-unit bit carry the difference, 1.16 (1 - 1/n) um per copy, and the junction per unit is then
the same at bit 0 and bit 6 to within 0.03 %.

The precharge drivers release the pair slowly (pre_bar rises in about 2.5 ns, pre_on follows it),
so that most of the channel charge returns to the references. The remaining injection raises the
effective reference by 1.8 % to 2.2 % over the corners, equally for every bit.

mb_sum_reset
------------

mb_sum_reset sets each side of the summing node to vcm from c9 rise to c0 rise, which
leaves the node at zero differential charge and at a common level of 0.9 V. Each side has
its own mb_boot_gate with terminal a on vcm (wn = wp = 1.68 um, wb = 0.42 um, cb = 3, the read
switch's size), so that the bootstrap charge comes from the vcm pin and not from the
floating node. At 0.84 um with cb = 2 the gates left 5.3 LSB of a 0.2 V difference at
slow_cold, and the CDAC benches' par and anti steps then differed by up to 9.5 LSB (design
failure note "The reset to vcm leaves part of a large difference"). rst enters through its
own inverter and a restoring stage.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Description
   * - sump, sumn
     - summing node
   * - vcm
     - common level, 0.9 V, supplied with the references
   * - rst
     - reset, asserted from c9 rise to c0 rise
   * - vdd, vss
     - supply

Testbenches
-----------

The testbenches load the node on each side with three held samples of 48 units (precharged to
0.9 V plus the signal by an initial condition), 100 fF of estimated wire load, 20 fF of
estimated comparator input, the reset and the CDAC. References and controls come through 50 Ohm
with 100 ps edges on a 10 ns clock.

One LSB is the differential voltage that one unit's charge (C_u x 0.9 V) makes on the node. A
probe of 8 units on each side, stepped by 0.45 V in opposite directions, makes exactly 8 LSB in
the same node, so every figure in LSB holds whatever the node's capacitance. This LSB is not
a code step, because a bit's plates also carry their switches' junction charge, and the
margin rows give it as an eighth of the probe step.

.. list-table:: Testbenches
   :header-rows: 1

   * - Testbench
     - Figures
   * - cdac_step
     - bit 6 alone in each polarity: step_par_lsb, step_anti_lsb, step_mismatch_lsb (their
       magnitudes' difference, both scaled by the mean probe), settling_par_lsb and
       settling_anti_lsb (distance from the final value 5 ns after the enable edge)
   * - cdac_weights
     - each bit alone, par: bit0_lsb to bit6_lsb; weight_error_lsb (worst distance from 2^i
       times the total over 127) and msb_margin_lsb (bit 6 less the sum of the others), from
       benches/cdac_weights.tcl, which tests/cdac_weights.test checks
   * - cdac_glitch
     - every bit in turn, one a cycle from bit 6 down: glitch_move_lsb (largest move of one
       bit's residue by a pulse on its other enable) and settling_lsb (largest distance of a
       bit from its final value 4 ns after its enable edge, or just before its probe), from
       benches/cdac_glitch.tcl, which tests/cdac_glitch.test checks
   * - sum_reset
     - residue after a 10 ns reset from +0.2 V and -0.2 V: residue_positive_lsb,
       residue_negative_lsb
   * - cdac_junction
     - charge per unit of one plate's switches, all off, from its precharge level to 0.9 V:
       junction_p_ff, junction_n_ff for the unit slice and for bit 6

In cdac_glitch the bits alternate between par and anti (bit 6 par in pattern 0, anti in
pattern 1), so that the residue stays within bit 6's step. Each pattern runs once without a
pulse and once for each pulse width (0.1, 0.2 and 0.3 ns at half supply), the pulse ending as
the right enable rises, so that every run has the same right edges. A probe step after each
bit gives the LSB at that stage, and takes 2.5 ns. The charge that a pulse moves stays on
the node, so a bit's move is the change in the difference from the reference run since the
bit before. A settled bit leaves the node where it was before the probe, so a switch that
still conducts weakly shows as a difference there. The node is read for settling at the comparator's next decision: the
testbench's clock rises 2.7 ns before each right edge (the routed logic's slow
clock-to-output) and passes mb_clock_delay as in mb_core, so a bit has 2.3 ns plus that delay
(4.15 ns at slow_cold), and the filter's delay falls inside it. The testbench runs at
reltol 1e-5, because at 1e-4 an edge moved by 0.3 ns alone moved a residue by up to 0.07 LSB.

.. list-table:: Project rows of these testbenches
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - cdac_glitch_move
     - cdac_glitch.glitch_move_lsb
     - at most 0.05 LSB
   * - cdac_settling
     - cdac_glitch.settling_lsb
     - at most 0.1 LSB
   * - cdac_step_balance
     - cdac_step.step_mismatch_lsb
     - -0.1 to 0.1 LSB
   * - cdac_step_balance_mismatch
     - cdac_step.step_mismatch_lsb, each of 8 mismatch samples
     - -0.1 to 0.1 LSB
   * - cdac_msb_margin
     - cdac_weights.msb_margin_lsb
     - at least 0
   * - cdac_msb_margin_mismatch
     - cdac_weights.msb_margin_lsb, each of 8 mismatch samples
     - at least 0

Results
-------

Schematic figures, each from ``signoff sim signoff/mitral_beam.toml BENCH --corner
typical,slow_cold,fast_hot --samples 0``, on the CDAC as described above with bit 6's trim
unit, and the summing-node reset to vcm at the read switch's size (junction and reset figures
from runs before the trim unit).
The two cdac_glitch rows are from the CI run of the design with the comparator's delayed
clock and the 2.7 ns logic delay (``.ci/run``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - step_par_lsb
     - 105.34
     - 98.789
     - 112.73
   * - step_anti_lsb
     - -105.34
     - -98.794
     - -112.74
   * - step_mismatch_lsb
     - -0.0009
     - -0.0048
     - -0.0018
   * - settling_par_lsb
     - 0.0006
     - 0.0046
     - 0.0027
   * - bit0_lsb
     - 1.652
     - 1.533
     - 1.789
   * - weight_error_lsb
     - 0.319
     - 0.487
     - 0.173
   * - msb_margin_lsb
     - 2.279
     - 2.510
     - 1.814
   * - glitch_move_lsb (CI run with mb_clock_delay)
     - 0.0036
     - 0.0009
     - 0.0054
   * - settling_lsb (cdac_glitch, CI run with mb_clock_delay)
     - 0.0028
     - 0.0272
     - 0.0220
   * - residue_positive_lsb
     - 0.0020
     - 0.0050
     - 0.0045
   * - junction_p_ff
     - 1.665
     - 1.806
     - 1.515
   * - junction_n_ff
     - 1.667
     - 1.802
     - 1.519

A unit of bit 6 carries 1.53 to 1.75 LSB of charge rather than 1, because its plate junction
is 63 % of the unit's 2.645 fF at typical and moves apart from it at the capacitor corners
(52 % at slow_cold, 77 % at fast_hot). The code gain holds only because each unit of the hold capacitor
carries the same junction as the unit slice (see the switches' description), which the range
bench confirms at every corner. The remaining weight error sits mostly at bit 6, which has the
widest boot gates. The filters moved the weights slightly (weight error from 0.138 to 0.163
LSB at typical), because the boot gates now see the filter's output edge.

Without the filters the same cdac_glitch testbench (run on the previous mb_cdac) moved a
residue by up to 27 LSB at typical, as the failure note on the wrong-way enable pulse records.
The glitch figures with the filters are at the testbench's numerical floor at every corner.

The testbenches hold the summing node near 0.9 V, while in the whole core it sits near 0.7 V
at the decisions, where the boot gates conduct less. The settling row is therefore taken at
the testbench's level. In the whole core at slow_cold, bit 0 was seen to settle 1.2 ns after
its enable reached the gates (see Mismatch).

Mismatch
~~~~~~~~

``signoff sim signoff/mitral_beam.toml cdac_step cdac_weights --corner typical`` runs the
eight fixed-seed mismatch samples of the two mismatch rows. With the summing-node reset to
vcm at the read switch's size, the MSB margin row is met in every sample and the step row is
missed. The figures before that reset are in the last two columns. The table is from before
bit 6's trim unit. With it, the CI run of this design gave MSB margins of 2.47, 1.84, 2.15,
2.32, 2.40, 2.25, 3.02 and 1.92 LSB in samples 1 to 8, and steps from -0.69 to 0.82 LSB.

.. list-table:: Mismatch samples, typical (schematic, LSB)
   :header-rows: 1

   * - Sample
     - step_mismatch_lsb
     - msb_margin_lsb
     - step, before
     - margin, before
   * - 1
     - 0.057
     - 1.460
     - 0.058
     - 1.619
   * - 2
     - 0.105
     - 0.832
     - 0.108
     - -0.132
   * - 3
     - 0.360
     - 1.135
     - 0.307
     - 1.403
   * - 4
     - -0.063
     - 1.306
     - 0.007
     - 1.626
   * - 5
     - 0.250
     - 1.389
     - 0.526
     - 2.439
   * - 6
     - -0.290
     - 1.271
     - -0.278
     - 1.519
   * - 7
     - 0.818
     - 2.009
     - 0.835
     - 1.375
   * - 8
     - -0.637
     - 1.006
     - -0.638
     - 0.475
   * - sigma
     - 0.435
     - 0.352
     - 0.457
     - 0.784

The par and anti steps of bit 6 differ by 0.46 LSB sigma. The CDAC before the filters and the
one-instance arrays gave the same spread (-0.69 to 0.70 LSB, sigma 0.45, ``signoff sim ...
cdac_step --corner typical --samples 8`` on that version), so neither change caused it. In
sample 7, removing the mismatch of one group of devices at a time (by a very large mult on
those instances, which leaves every other draw unchanged; exploratory runs of that sample's
deck) gave:

.. list-table:: Sample 7, step_mismatch_lsb with one group's mismatch removed
   :header-rows: 1

   * - Group without mismatch
     - step_mismatch_lsb
   * - none
     - 0.835
   * - every device of every mb_boot_gate
     - -0.051
   * - the boot gates' main nfet and pfet
     - 0.859
   * - the boot gates' other devices
     - -0.025
   * - the boot gates' bootstrap capacitors
     - 0.838
   * - the precharge pairs
     - 0.792
   * - the unit arrays
     - 0.835
   * - the control filters
     - 0.758

Among the boot gates' small devices, xstart alone took 0.39 LSB of it, xtop 0.15 LSB,
xholdn 0.10 LSB and xin 0.09 LSB. These devices set the moment at which the bootstrap
capacitor's bottom plate leaves vss and joins terminal a, so their threshold mismatch sets
how much charge each gate takes from the summing node as it turns on. The par and anti steps
go through four different gates, whose draws do not cancel. The same draws set the bit
weights under mismatch, and with them the MSB margin.

To first order a difference between a bit's par and anti steps is an offset of half that
difference, the same at every code, while the mean of the two is the bit's weight. The steps
therefore reach the main row through the weights and the MSB margin rather than through
their difference.

Three changes were tried for each row, each on a copy of the project with the change, by the
same two commands:

.. list-table:: Attempts, eight samples at typical (schematic)
   :header-rows: 1

   * - Row
     - Change
     - Result
     - Kept
   * - step
     - bit 6's bootstrap devices twice as wide (wb 1.68 um, cb 8.7 um)
     - -0.63 to 0.48 LSB, sigma 0.38, 7 of 8 outside
     - no
   * - step
     - bit 6's four times as wide (wb 3.36 um, cb 12 um), sample 7 alone (exploratory)
     - -1.34 LSB, and the par step of that sample fell from 104.7 to 102.4 LSB
     - no
   * - step
     - every boot gate driven through two more inverters (0.84/1.68 um and 1.68/3.36 um)
       for a sharper edge
     - -0.98 to 0.58 LSB, sigma 0.46, 5 of 8 outside
     - no
   * - margin
     - bootstrap devices of bits 0 to 3 twice as wide (wb 0.84 um, cb 2.5 to 3.75 um)
     - -0.10 to 3.40 LSB, sigma 1.23 (bit 0 alone 0.86)
     - no
   * - margin
     - bootstrap capacitors of bits 0 to 3 at about half the area (cb 1.4, 1.6, 1.9 and 2.4 um)
     - 0.23 to 2.09 LSB, sigma 0.59, but bit 1 was 0.55 LSB from its final value at the
       decision at slow_cold (cdac_glitch)
     - no
   * - margin
     - bootstrap capacitors of bits 0 and 2 alone smaller (cb 1.4 and 2.3 um)
     - 0.22 to 2.24 LSB, sigma 0.64, and settling_lsb 0.091 at slow_cold, but in the whole
       core at slow_cold bit 0 was still 0.15 to 0.2 code from its final value at the last
       decision
     - no

A larger bootstrap takes more charge from the node, and its spread grows with it, so the
small bits gain from a smaller one until their switches no longer settle at slow_cold. The
whole core is the harder case, because its summing node sits near 0.7 V at the decisions
against the testbenches' 0.9 V, and the boot gates conduct less there. An exploratory run of
the range deck at slow_cold that printed the node every 0.25 ns after c8 rise showed bit 0
settled 1.2 ns after its enable reached the gates with cb = 2 um, and with a time constant
of about 1.4 ns with cb = 1.4 um. The bootstrap sizes are therefore unchanged, and the last
attempt is worth repeating once the node has a defined common level near 0.9 V.

The step difference of bit 6 stays at about 0.44 LSB sigma whatever mb_cdac does, because its
source is the fixed minimum devices inside mb_boot_gate. That row stays unmet and is listed
in signoff/pending. The MSB margin row was met once the reset set the node to vcm: sample
2's -0.13 LSB became 0.83 LSB with the CDAC unchanged. The former reset shorted the two sides
and left the node's common level to the charge that the switches took, so the weights were
measured at another level; which part of the change moved the margin was not separated.

Whole-core range testbench
--------------------------

benches/range.sp runs the whole core with the logic cosimulated, every delay at 0, and every
element at the same level. The element inputs start at their common mode and stay there for
conversions 0 to 3, then conversions 4 and 5 see +100 % and -100 % of full scale, 6 and 7
see +90 % and half a code step above it, and 8 and 9 the same at -90 %. The logic bridges
drive an unknown output low, so that no control line sits at half the supply while the
operating point is solved.

.. list-table:: Figures and rows
   :header-rows: 1

   * - Figure
     - Meaning
     - Row and limit
   * - full_scale_reached
     - codes 255 and 0 at +100 % and -100 %
     - full_scale_reached, at least 1
   * - pinned_at_90
     - codes at 0 or 255 among conversions 6 to 9
     - no_pinning_at_90, at most 0
   * - code_step_mv
     - element level for one code, from the transition levels
     - code_step, 6.0625 to 6.4375 mV
   * - quiet_code_distance
     - largest distance from 128 of conversions 1 to 3 (conversion 0 reads a cell that was
       never tracked)
     - quiet_start, at most 2

The code step is measured from transition levels. The last decision compares the residue left
after bit 0, and bit 0 is one code, so the node's differential voltage just before the last
decision over bit 0's own step places the input between the transition levels of its code.
The testbench reads the node 1 ns after c8 rise, before bit 0's enable arrives, and 0.1 ns
before c8 fall. Between 1 and 2 ns after c8 rise the comparator's reset still moves the node
by about 0.4 mV, so bit 0's step reads up to 17 % large at slow_cold. In the exploratory run
that printed the node every 0.25 ns, this moved the ends by -0.03 and +0.10 code and the step
by 0.05 %. benches/range_codes.tcl turns each of conversions 6 to 9 into the input in
codes from mid-scale (code - 127 - last decision + residue) and fits a line through them
against the level. The step is its inverse slope. A count of whole codes between the two
90 % levels would give 1440 / N, which moves by 0.42 % with one code. The residue resolves
a few hundredths of a code, under 0.05 % of the 236 codes between the ends. The largest
residual of the fit is printed, and the half-code points at each end sit up to 0.1 code off
the line, because the hold node's junctions make the local gain at 90 % differ from the
gain between the ends. tests/range_codes.test feeds the script an ideal converter and
the recorded typical run; a full scale moved by 0.2 % either way moves the figure by
0.2 % to within 0.01 %.

.. list-table:: Range results (schematic)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - code_step_mv
     - 6.0999
     - 6.1082
     - 6.2132
   * - codes at +90 % and half a code above
     - 246, 246
     - 245, 246
     - 243, 244
   * - codes at -90 % and half a code above
     - 10, 10
     - 10, 10
     - 12, 12
   * - largest residual of the fit (codes)
     - 0.059
     - 0.095
     - 0.081
   * - codes of conversions 1 to 3
     - 127, 127, 128
     - 127, 128, 127
     - 127, 127, 127
   * - quiet_code_distance
     - 1
     - 1
     - 1
   * - full_scale_reached
     - 1
     - 1
     - 1
   * - pinned_at_90
     - 0
     - 0
     - 0
   * - CPU time of the run
     - 17.8 min
     - 15.4 min
     - 16.7 min

Each column is from ``signoff sim signoff/mitral_beam.toml range --corner CORNER``. The
whole codes alone give 6.1017, 6.1147 and 6.2203 mV. Every run started with all six inputs
at their common mode and solved its operating point. The previous testbench, whose inputs
also started at the common mode but whose bridges drove an unknown output to half the
supply, solved it too at typical, so the failure seen in the whole-core beamform run was not
reproduced here.

The CPU times are on one thread on a shared machine with about eight runs at a time, and
vary by about 15 % from run to run. In the same testbench at typical the CDAC before the
filters took 14.1 minutes, and the filtered CDAC 17.8 minutes (and 15.0 minutes in a later
run with smaller bootstraps on bits 0 and 2), so the filters' 109 extra transistors and the
second switching event after every control edge cost roughly a tenth to a quarter of a
whole-core run. The previous testbench (nine conversions) took 13.1 minutes at typical.
