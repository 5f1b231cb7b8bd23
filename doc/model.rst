Real-number model
=================

The model in model/ describes the analog core, mb_core, in timed real-number SystemVerilog.
It has one module for each block (mb_track_hold_model, mb_delay_bank_model,
mb_sum_node_model, mb_cdac_model and mb_comparator_model) under mb_core_model, and it runs
around the real conversion control, rtl/mb_sar_ctrl.sv. Every file compiles with
``iverilog -g2012`` (Icarus 13). The model is linear, it has no mismatch, and its parameters
come from block simulations of the transistors at the corner of the run that uses it.

Charges are counted in element volts, so a cell that tracked a differential input v carries
the charge v. Capacitances are in element volts per node volt, and the node's differential
voltage is its charge over its capacitance.

Equations
---------

Track and hold (mb_track_hold_model)
    While the switch is on, the cell's charge q follows the differential input v at the
    source side of the bench's 2 kOhm resistors, dq/dt = (v - q) / tau. The switch opens
    t_a after trk falls, and q then gains the pedestal q_p. Between two changes of the
    input the cell takes the input as a straight line, so a piecewise-linear input is
    followed exactly. The cell's capacitance is C_cell = 1 / G.

Summing node (mb_sum_node_model)
    v_node = Q / C, where Q is the charge and C the capacitance of everything connected:
    C = C_node + n C_cell + sum of C_i over the connected bits, with C_node = 1 / a - 3 / G.
    A cell that is read brings its charge plus v_r / (3 a), and leaves with C_cell v_node.
    While sum_rst is high v_node is zero. When sum_rst falls the node keeps a kT/C charge,
    a fixed-seed Gaussian of sigma_ktc.

CDAC (mb_cdac_model)
    Precharged plates of bit i bring W_i through par and -W'_i through anti. Their load is
    C_i = l_i / a. A released bit keeps C_i v_node, which it brings back if it connects
    again before the next precharge.

Comparator (mb_comparator_model)
    At every falling edge of clk while cmp_en is high, cmp becomes
    (v_node - V_os + n > 0) after t_d, where n is a fixed-seed Gaussian of sigma_n. While
    cmp_en is low, cmp is low, as the SR latch holds it.

With three cells read, v_node = a (v_0 + v_1 + v_2), and the code step referred to one
element is the mean of the par and anti weights summed over the bits, over 127 x 3.

Ports
-----

=================================== ========= ==========================================
Port                                Direction Description
=================================== ========= ==========================================
inp0 inn0, inp1 inn1, inp2 inn2     real in   element sources in volts, at the source
                                              side of the bench's 2 kOhm resistors
clk                                 in        comparator clock, as the pin of mb_core
trk[11:0], rd[11:0]                 in        track and read of cell 4 k + c
sum_rst, dac_pre                    in        summing-node reset, CDAC precharge
dac_par[6:0], dac_anti[6:0]         in        bit connections
cmp_en                              in        comparator enable
cmp                                 out       high when sump is above sumn
=================================== ========= ==========================================

The parameters are read at time zero from the file given by ``+model_params=PATH``, one
``name value`` pair a line, with ``#`` starting a comment line. A missing file, a missing or
unknown name, a name given twice or a line that is not a pair ends the run with $fatal.
The model prints every parameter with the file and line that set it. model/ideal.params
holds an ideal core: binary weights, no offset, noise or pedestal, and a 10 ps time constant.

Parameters
----------

Each value is from the sndr bench's own characterisation in the CI run of this design
(``.ci/run``; schematic blocks, extracted comparator). The comparator offset is the
corner's own, before the sndr bench adds 8 mV.

===================== ============================================ =========== =========== ===========
Parameter             Source                                       typical     slow_cold   fast_hot
===================== ============================================ =========== =========== ===========
track_tau_s           core deck, 10 % to 90 % of a 1.44 V step     0.555 ns    0.673 ns    0.462 ns
aperture_delay_s      core deck, held cells on 20 mV/ns ramps      0.213 ns    0.298 ns    0.169 ns
pedestal_v            core deck, fit of nine held cells            0.198 mV    -0.040 mV   0.603 mV
hold_gain             core deck, fit of nine held cells            1.0141      1.0090      1.0189
node_attenuation      core deck, node before the second decision   0.22362     0.23443     0.21131
read_offset_v         core deck, node less the held charge         -0.738 mV   -0.440 mV   -1.166 mV
bit6_weight_v         core deck, bit 6 par                         1.18593     1.20056     1.16967
bit6_anti_weight_v    core deck, bit 6 anti                        1.18582     1.20042     1.16908
bit5_weight_v         core deck, bit 5 par                         0.59441     0.59684     0.59183
bit0_weight_v         core deck, bit 0 par                         0.018742    0.018729    0.018780
bit6_load             core deck, conversions a and c               0.32953     0.32980     0.33440
comparator_offset_v   comparator_offset deck                       -0.085 mV   -0.083 mV   -0.085 mV
comparator_noise_v    comparator_noise deck at 85 C                277.4 uV    268.7 uV    282.8 uV
ktc_noise_v           kT/C at 85 C from the ac deck                0.559 mV    0.508 mV    0.651 mV
comparator_delay_s    comparator_speed deck, 1 mV                  1.43 ns     1.99 ns     1.17 ns
===================== ============================================ =========== =========== ===========

The other bits and loads follow the same pattern and are printed by every run. The code
step that these weights give, the sum of the bits over 127 per element, is 6.19, 6.23 and
6.14 mV at typical, slow_cold and fast_hot, against 6.181, 6.243 and 6.124 mV from the
range bench's transition levels in the same run.

Characterisation
----------------

benches/lib/model_characterise.tcl simulates the blocks at the run's corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the parameter file into the run's folder, and
prints each parameter with its source. Every bench that uses the model characterises inside
its own run.

The core deck runs mb_core with its control lines driven as mb_sar_ctrl drives them
through the cosimulation (the delay of the d_cosim model in benches/beamform.sp, 2.7 ns,
and half of a 100 ps edge after each clock edge) for three conversions.
Each conversion reads one cell of every element. Conversion a holds 0.72 V on every
element (90 % of full scale) and conversion b -0.72 V, and each connects the bits along its
own successive approximation, so that every bit is weighed in both directions.
Conversion c holds 0.4 V and repeats the connections of a. The bits add the same charge in
a and c, so the ratio of the two nodes' difference before and after each bit gives the
node's capacitance after that bit, and with it the bit's load. These loads are effective
ones: they also carry the part of a bit's charge that depends on the node's level, which
is why they exceed the plates' share of the capacitance that the ac deck reads (at
fast_hot bit 0 loads 0.019 of the node against 0.005).
Elements 0 and 1 are ramps of 20 mV/ns through the sample instant, and element 2 steps
while its cell tracks. A least-squares fit of the nine held cells gives the hold gain,
the lag behind the trk line and the pedestal. The node is read at each decision, where the
comparator's clock, delayed by mb_clock_delay in mb_core, falls. The comparator's input
capacitance before its first evaluation differs from that before the later ones, so each
conversion waits one cycle before its first bit, and the node at the second decision gives
the attenuation. The deck runs at reltol 1e-4 with a 50 ps step, because at the default
tolerances the code step at fast_hot moved by 1 %.

An ac deck of the core reads the node's capacitance open, with three cells read and with
every bit connected, as the noise bench does, for the kT/C estimate. It runs at 85 C,
because in the operating point the boot gates are not bootstrapped, and at ss and -20 C
the read switches then leave the cells off the node. The comparator's offset, decision
time and noise come from the project's comparator decks at the node's mean common level
at the decisions of the core deck. The kT/C charge of the cells, plates and node and the
comparator's noise are the noise bench's estimate (benches/lib/noise_budget.tcl) at 85 C,
the worst temperature of the specification. The CPU times below are from development runs
of the beamform bench's characterisation, one thread a run, with three runs sharing the
machine.

=================== ===================== ============= ============= =============
Deck                What it gives         typical       slow_cold     fast_hot
=================== ===================== ============= ============= =============
model_core          cells, node, bits     518 s         494 s         526 s
model_capacitance   kT/C                  101 s         102 s         101 s
model_offset        comparator offset     14 s          12 s          10 s
model_speed         decision time         7 s           6 s           5 s
model_noise         comparator noise      4 s           3 s           3 s
=================== ===================== ============= ============= =============

The characterisation takes about 11 CPU-minutes a corner on one thread, against about 3 that
were aimed at. With two conversions and the ac deck's loads it took about 7. The three-conversion
core deck with a 100 ps step took 11 % less time at slow_cold and moved bit 6's margin over the
lower bits by 0.05 to 0.15 LSB, so the 50 ps step is kept.

SNDR bench
----------

benches/sndr.tcl is the command bench sndr. It characterises the model at the corner,
raises the comparator offset by 8 mV (the specification's sigma limit, because a corner run
has no mismatch) in the direction of the corner's own, and runs the model with mb_sar_ctrl
in Icarus (benches/model/mb_beam_bench.sv). The three elements carry sines of 0.3565 V a
side (-1 dBFS) at 821 / 4096 x 10 MHz (2.0044 MHz), element k lagging k sample periods with
its delay pin at 2 - k, so that the sum is aligned. Conversions 4 to 4099 are the record of
4096 points, 821 cycles. benches/sndr_spectrum.py takes the spectrum with numpy and prints
the figures below. The Icarus run takes about 20 s.

============== =====================================================================
Figure         Meaning
============== =====================================================================
sndr_db        signal over noise and distortion
snr_db         signal over noise alone
noise_db       noise relative to the signal
distortion_db  harmonics 2 to 9, folded into the first Nyquist zone, relative to the
               signal
signal_dbfs    tone relative to a sine of 128 codes amplitude
============== =====================================================================

The spectrum script refuses a record that is not exactly 4096 valid, consecutive
conversions, a line that is not three integers, a code outside 0 to 255, and a record whose
largest tone is not at the given bin. tests/sndr.test (``make test-model``, and ``make check``
through test-scripts) checks it on records in tests/cases/sndr, written by make_cases.py
there:

============================= ===================================== =================
Case                          Expected                              Checked to
============================= ===================================== =================
ideal 8-bit quantiser, full   49.9 dB                               0.15 dB
scale
tone of 100 codes with a      29.85 dB, distortion -29.90 dB,       0.1 dB, 0.02 dB
third harmonic of 3.2 codes   signal -2.144 dBFS
the ideal record, wrong bin   fails, tone at bin 821
truncated record, garbled     fails
line, missing file
ideal model, pins 2 1 0       signal at -1.0 dBFS                   0.05 dB
ideal model, pins 0 1 2       misaligned: -14.6 dBFS, the sum of    0.1 dB
                              phases 0, 2 theta and 4 theta
============================= ===================================== =================

tests/model.test checks the model and the characterisation's arithmetic: the ideal model
gives the ideal codes of the beamform stimulus, a pedestal of a third of a code raises
every code by one and its negative lowers it, twice the weights halve the code step, a
heavier anti weight of bit 6 moves the upper half only, the node's attenuation alone moves
no code, noise repeats from run to run, every parameter-file fault is fatal, and the
characterisation recovers known parameters from figures made with the model's own
equations.

Agreement with the transistors
------------------------------

benches/lib/model_run.tcl gives two procedures for the beamform bench.
``model_run::beamform_codes ROOT FOLDER`` characterises the model at the run's corner, runs it
without noise on the beamform deck's stimulus (1 MHz, 0.36 V a side, 20 degrees, element k lagging
k x 100 ns, delays 2 1 0, reset released at 22 ns, the cosimulation's 2.7 ns output delay) and
returns the code of each of the conversions 4 to 19, numbered as benches/beamform.sp numbers
them. ``model_run::rms_difference CONVERSIONS MODEL_CODES`` gives the rms code difference from
a conversions.txt of the transistor run.

Results
-------

All figures are from the model, with parameters from schematic blocks and the extracted
comparator, in the CI run of this design (``.ci/run``): the sndr bench at each corner, and
the beamform bench, which runs the transistors and then the model on the same stimulus,
without noise, with the parameters of its own block simulations at that corner.

=============================== ========= =========== =========== ===========
Figure                          Limit     typical     slow_cold   fast_hot
=============================== ========= =========== =========== ===========
sndr_db                         43 dB     47.45       46.63       43.60
snr_db                                    47.67       47.64       46.00
distortion_db                             -60.5       -53.5       -47.3
rms code difference, beamform   0.7 LSB   0.250       0.250       0.500
=============================== ========= =========== =========== ===========

ngspice's devices make no noise in a transient, so the beamform bench runs the model
without noise. At typical and slow_cold 1 of the 16 codes differs by one, and at fast_hot
4 of them. The planted fault below gives 19.4 to 20.2 dB in the same run, so the fault
check shows its catch at every corner.

Both rows needed two changes, recorded in the design failure note on the model's SNDR. The
bits' loads are taken from the core deck's own conversions a and c (Characterisation), and
CDAC bit 6 has one unit over binary (CDAC description, MSB trim). In that characterisation
bit 6 is 0.73, 1.43 and -0.08 LSB heavier than the lower bits together at typical,
slow_cold and fast_hot, against 1 LSB for a binary array, and the distortion follows the
shortfall: fast_hot, where bit 6 is 1.1 LSB short, sets the row.

Offset sweep
------------

benches/model_offset_sweep.tcl is the command bench model_offset_sweep, run outside CI by
``make review-r4-model`` through scripts/model_review.toml, which includes the main
configuration and adds only this bench. It characterises the model once at the run's corner,
sets both noises to zero as the beamform bench does, and runs the model on the beamform
deck's stimulus at phases of 0 to 350 degrees in 10 degree steps. Every phase runs with the
comparator offset at the characterised value and at 3 sigma on either side of it. Sigma is
1.82 mV, the untrimmed offset sigma of the extracted comparator over 40 mismatch samples at
typical (row comparator_offset in the CI run of this design), and the same 5.46 mV is used at
every corner. Each run is scored as the beamform bench scores the transistors. The ideal
aligned sum is taken at the instants that the .control section of benches/beamform.sp picks,
each cell's trk fall after its period starts, and benches/beamform_fit.tcl fits offset and gain
and gives the worst code error. The instants come from benches/model/mb_sample_probe.sv, a
second top-level module beside mb_beam_bench that records every fall of sum_rst and of the
trk lines as the core model sees them. The 108 Icarus runs take about 15 s after the
characterisation.

========================= ===========================================================
Figure                    Meaning
========================= ===========================================================
worst_error_lsb_minus3    worst code error after the fit over the 36 phases, offset
                          3 sigma below the characterised one (_zero and _plus3 alike)
worst_phase_deg_minus3    phase of that error, the lowest of equal ones
comparator_offset_mv_...  the model's comparator offset in that set
worst_error_lsb           largest of the three, with worst_phase_deg and
                          worst_offset_sigma (the first of equals in the order -3, 0, 3)
========================= ===========================================================

The figures below are from the model, with parameters from schematic blocks and the
extracted comparator, in ``make review-r4-model`` at typical, slow_cold and fast_hot. The
main row's limit on the transistors is 1.5 LSB.

==================== ============== ============== ==============
Offset               typical        slow_cold      fast_hot
==================== ============== ============== ==============
-3 sigma (-5.54 mV)  1.037 at 10    1.073 at 60    1.603 at 160
characterised        1.037 at 190   1.144 at 210   1.690 at 50
+3 sigma (+5.38 mV)  1.262 at 90    1.359 at 140   1.439 at 160
==================== ============== ============== ==============

Errors are in LSB and phases in degrees. The offsets are those at typical, and the
characterised offset is -0.083 to -0.085 mV at the three corners. At typical and slow_cold
the model stays within 1.5 LSB at every phase and offset. At fast_hot 6 of the 36 phases pass
1.5 LSB at one offset or more, 4 of them at the characterised offset, because bit 6 there is
still 1.1 LSB short of binary against the lower bits (CDAC description, MSB trim), so the
codes next to mid-scale are narrow. The same sweep before bit 6's trim unit and before the
loads came from the core deck gave 1.32, 3.09 and 1.96 LSB at typical, slow_cold and
fast_hot. Mismatch samples, the crossed corners, noise and the transistors at these phases
were not run.

tests/model_offset_sweep.test (``make check`` through test-scripts) checks the ideal sum on
hand-made sample instants in tests/cases/model_offset_sweep, written by generate.tcl there,
where all three cells of a conversion line up: 2.16 V at conversion 4 with the phase at
9 degrees, 2.16 cos 36 degrees at conversion 5 and 0 V with the phase at 99 degrees. A swapped
lag, a shift of one sample and a factor of 2 each fail it. It also checks that the worst
error is picked in either order, and that a missing or garbled codes or instants file, a
missing conversion and a trk line that never falls end the run.

Planted fault
-------------

tests/faults/cdac_msb_size.patch draws bit 6's capacitor arrays at the 32-unit size of
bit 5, with its switches unchanged. The [[fault]] entry cdac_msb_size expects it to fail
spec:sndr. In the CI run of this design, signoff's fault check ran sndr on the patched copy
at every corner and got 19.42 to 20.18 dB, against 43.60 to 47.45 dB without the patch, so
the fault is caught at every corner.
