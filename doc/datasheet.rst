mitral-beam
===========

mitral-beam is a receive beamforming ADC for three ultrasound elements of a wearable
patch, on SKY130. It delays each element's echo by 0 to 3 sample periods in a bank of
passive track-and-hold cells, adds the three delayed samples as charge on a differential
summing node, and converts the sum with a charge-sharing SAR to an 8-bit offset-binary
code at 10 MS/s. There is no summing amplifier and no ADC driver: the held charges, the
CDAC's charge packets and the comparator share one node.

.. code-block:: text

    inp0/inn0 --2k--> [ mb_delay_bank: 4 x mb_track_hold ] --+
    inp1/inn1 --2k--> [ mb_delay_bank: 4 x mb_track_hold ] --+-- sump/sumn --+--> [ mb_comparator ] --> cmp
    inp2/inn2 --2k--> [ mb_delay_bank: 4 x mb_track_hold ] --+               |
                                         vcm --> [ mb_sum_reset ] -----------+
                    vrefp/vrefn --> [ mb_cdac: 65, 32 .. 1 units, par/anti ] +
    clk, rst_n, delay0..2, cmp --> [ mb_sar_ctrl ] --> trk, rd, sum_rst, dac_pre, dac_par, dac_anti, cmp_en
                                         |
                                         +--> code[7:0], valid

Each element drives four cells of 48 one-square-micron MIM units a side. Every switch
with signal on both terminals is a bootstrapped transmission gate (mb_boot_gate). The
CDAC has seven binary bits of the same units, with one unit more on bit 6 for the charge
that its switches take, precharged from vrefp and vrefn and connected in parallel or
anti-parallel to the node after each decision. The comparator
is a StrongARM stage with an SR latch, drawn in Magic with a common-centroid input pair.
The control logic (mb_sar_ctrl) runs from a 100 MHz clock on sky130_fd_sc_hd cells, with
every register group but the phase counter behind a clock gate.

Transfer function
-----------------

With each element's differential input v_k and its delay d_k, conversion n gives

.. code-block:: text

    code(n) = 128 + floor((v_0(t[n - d_0]) + v_1(t[n - d_1]) + v_2(t[n - d_2])) / (3 LSB))

clamped to 0 and 255, with LSB = 6.25 mV. A coherent change of 6.25 mV at every element
moves the code by one step, and one element alone needs 18.75 mV. Full scale is 1.6 V
peak-to-peak differential about 0.9 V at each element.

t[n] is the instant at which trk of the written cell falls, up to 2.7 ns after c0 fall. The
beamformed conversion rows take their ideal sum there, from the sources ahead of their
2 kOhm. The held voltage follows the source through the 2 kOhm with the cell's tracking
time constant, 0.51, 0.62 and 0.42 ns at typical, slow_cold and fast_hot (track_step on the
schematic, switches' description), so it lags the source by about that time.

Pins
----

=============================== ========= ====================================================
Pin                             Direction Description
=============================== ========= ====================================================
inp0 inn0, inp1 inn1, inp2 inn2 analog in element inputs, through the source's 2 kOhm
vrefp, vrefn                    analog in CDAC references, 1.35 V and 0.45 V
vcm                             analog in summing-node reset level, 0.9 V
clk                             in        100 MHz, 50 % duty; the sample rate is clk / 10
rst_n                           in        asynchronous assert, synchronous release
delay0, delay1, delay2 [1:0]    in        element delay in sample periods, taken at a period
                                          boundary
code[7:0]                       out       offset-binary code, one period
valid                           out       code qualifier
vdd, vss                        supply    1.62 V to 1.98 V
=============================== ========= ====================================================

Conversion timing
-----------------

A conversion takes cycles c0 to c9 of the clock. Cycle cX starts at the rising edge at
which the phase counter becomes X.

=========================== ============== ============== ==================================
Signal                      Asserted       Released       Notes
=========================== ============== ============== ==================================
trk of the cell written     c9 fall        c0 fall        t[n] is the instant at which trk
                                                          falls, up to 2.7 ns after c0 fall,
                                                          and the beamformed conversion
                                                          rows take their ideal sum there
dac_pre                     c9 fall        c1 fall        CDAC precharge
rd of the three cells read  c1 rise        c9 rise        cell (n - d_k) mod 4 of element k
sum_rst                     c9 rise        c0 rise        node reset to vcm
cmp_en                      c1 rise        c9 rise        decisions at c1 fall to c8 fall
dac_par or dac_anti of bit  c2 rise to     c9 rise        from decisions 1 to 7
6 to 0                      c8 rise
code, valid                 c0 rise of the next period    held for one period
=========================== ============================= ==================================

valid stays low for the first four conversions after reset and for three conversions
after a delay pin changes.

The comparator runs from a copy of the clock delayed by mb_clock_delay (1.85 ns at
slow_cold, 1.23 ns at typical, 0.96 ns at fast_hot), so each decision comes after the CDAC
has settled from the logic's enable, which the routed logic drives up to 2.7 ns after the
clock edge.

Operating conditions
--------------------

=========================== ===================================================
Condition                   Value
=========================== ===================================================
supply vdd                  1.62 V to 1.98 V
temperature                 -20 C to 85 C
clock                       100 MHz, 50 % duty; 10 MS/s
vrefp, vrefn, vcm           1.35 V, 0.45 V and 0.9 V, each through 50 Ohm
element source              2 kOhm a pin, 1.6 V peak-to-peak differential full
                            scale about 0.9 V
=========================== ===================================================

The corners of every figure below are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low). Mismatch runs
use fixed seeds at typical.

Characteristics
---------------

Every figure in this table comes from one CI run of this design (``.ci/run``, which runs
``signoff run signoff/mitral_beam.toml``), named in the table's first line. Typical is the
figure at the typical corner, and least and greatest span the corners and, for a row with
mismatch samples, the samples. The view says what was simulated: the analog blocks as
hand-written schematics with junction areas and estimated wire loads and the comparator as
its extracted layout, the real-number model with its parameters from block simulations at
the corner, the routed logic, or the RTL. A row whose status is missed or not measured is
open and stands in signoff/pending with its reason.

.. include:: datasheet_rows.rst

The unit of the two CDAC MSB rows is an eighth of the step that an 8-unit probe makes on
the same testbench (CDAC description, Testbenches), not a code step. In the whole core the
MSB margin is 0.73, 1.43 and -0.08 LSB at typical, slow_cold and fast_hot (the model's
characterisation in the sndr bench of the same run, schematic blocks with the extracted
comparator), so code 127 or 128 can be missing at fast_hot.

The SNDR and agreement rows are met with the characterisation that takes the bits' loads
from the core deck and with bit 6's trim unit (design failure note on the model's SNDR).
Outside CI, the model swept over 36 phases of the main row's stimulus with the comparator
offset at 0 and plus and minus 3 sigma stays within 1.5 LSB at typical (1.26 LSB) and
slow_cold (1.36 LSB) but not at fast_hot, where 6 phases reach up to 1.69 LSB
(``make review-r4-model``, model; open in signoff/pending).

SNDR is taken on the model with 4096 conversions of three aligned tones at -1 dBFS and
2.0044 MHz (821 cycles), with the comparator offset raised by 8 mV, the specification's
sigma limit, on top of the corner's own. The noise figure is an estimate: the comparator's
.noise result and the kT/C of the hold, plate and node capacitances at 85 C, referred to
the element inputs, because ngspice has no periodic noise analysis.

Power
-----

The analog and reference power come from the transistors over three whole conversions at
typical, the logic's from OpenROAD's report of the routed mb_sar_ctrl at the typical Liberty
with switching activity from a simulation of the routed netlist over 20 conversions.

.. include:: datasheet_power.rst

Area
----

The drawn comparator is 17.2 um by 40.0 um (687.7 um2) and has 106.2 fF of extracted wiring
capacitance. The routed logic occupies a core of 8216.6 um2 on sky130_fd_sc_hd. The other
analog blocks are not drawn, so no total area is given.

.. image:: mb_comparator_layout.png
   :width: 210

Plots
-----

.. image:: plots/beamform_codes.png

The main row at typical: each conversion's code on the transistors and on the model against
the ideal aligned sum (beamform in the CI run of this design, schematic blocks and extracted
comparator, and the model with that run's own parameters).

.. image:: plots/sndr_spectrum.png

The model's output spectrum at typical, three aligned tones at -1 dBFS (sndr in the CI run of
this design, model).

.. image:: plots/decision_time.png

The extracted comparator's decision time at slow_cold against its input overdrive, with the
summing node at the bottom and top of its common mode at the decisions
(``make plot-decision``, comparator_speed swept in overdrive).

Plots are drawn by scripts/plots.py from recorded runs.
