Switches, delay bank and summing-node reset
===========================================

Boot gate
---------

mb_boot_gate is a transmission gate whose nfet gate is driven to v(a) plus the voltage of its
own bootstrap capacitor while ``on`` is high. In the off phase the bottom plate of the MIM
capacitor ``cb`` is held at vss and the top plate is charged to vdd through xchg. At turn-on
xstart pulls pgate down, xtop connects the top plate to the gate, and only then does the
long-channel inverter release xhold, so that xin can lift the bottom plate to terminal a.
The bootstrap draws its charge from terminal a. The gate is discharged through the cascode
xcas and xdis. The devices whose bulk is the top plate (xchg, xtop) sit in an n-well whose
load is estimated at 2 fF.

========== ======= =========================================
Parameter  Default Use
========== ======= =========================================
wn         4       main nfet width (um)
wp         4       main pfet width (um)
wb         0.84    width of the bootstrap path devices (um)
cb         6       side of the square bootstrap capacitor (um)
lb         0.15    length of xin, the bottom plate switch (um)
========== ======= =========================================

The hold device (4 um), its inverter and the discharge device have fixed sizes. An instance
with a much larger ``wn`` or ``cb`` must be checked for a bottom plate dip.

Between the gate's rise and the release of xhold, xin and xhold both conduct, and a current
flows from terminal a to vss. Where terminal a is driven (the track switch from the 2 kOhm
source, the reset from vcm) that charge is replaced. Where terminal a floats, the charge is
lost from the node, and its spread from gate to gate is a spread of offsets. Such a switch
sets ``lb`` long, which cuts that current. The read switch, with lb = 1, still settles its
hold onto the node within 3 ns.

The gate's fall at turn-off decides how the channel charge of the opening switch divides
between its two terminals. It is set by xdis, which is 1.5 x 0.5 um. At the minimum size the
PDK gives an nfet a threshold sigma of 55 mV (3.36 mV um over the root of the area, times a
geometry factor of 4.1 for 0.42 x 0.15 um), against 5 mV at 1.5 x 0.5 um.

Track-and-hold cell
-------------------

mb_track_hold holds each side of an element on 48 ``cap_mim_m3_1`` units of 1 x 1 um
(126.96 fF at typical) between a track switch (terminal a on the input pin) and a read
switch (terminal a on the summing node). Each side's 48 units are one instance with
``m = 48`` and ``mult = 48``. ngspice copies the kit's subcircuit 48 times, and the kit
divides the mismatch of ``mult`` units by its root, so the array draws one mismatch value of
about the right size. Over the same eight seeds the first cell of cell_charge gave an offset
of 0.600 element LSB sigma with one instance and 0.598 with 48 separate units, and a charge
per volt of 0.15 % and 0.09 % sigma, so the single draw is if anything pessimistic
(``cell_charge --corner typical --samples 8``, schematic). The other three cells are not
comparable, because the separate units shift which random values the later devices draw. The parameter ``dummies`` (default 132) adds that many minimum
nfet and pfet drains on each hold node, the same devices as the CDAC's unit slice, as
devices with drain and source both on the node and the gate off, so that the hold node
carries the same junction per unit as a CDAC unit and passes no channel current. At zero no
dummy is left. The hold node's own junction from its two switches is 9.38 fF at 0.9 V at
typical (AC run of two off boot gates, schematic), 0.195 fF per unit.

=============== ==== ==== ==== ==== ==== ==============================================
Switch          wn   wp   wb   cb   lb   Sized for
=============== ==== ==== ==== ==== ==== ==============================================
track (a input) 4    4    0.84 6    0.15 0.45 ns tracking target with the 2 kOhm source
read (a node)   1.68 1.68 0.42 3    1    127 fF onto the node within 3 ns
=============== ==== ==== ==== ==== ==== ==============================================

The read switch needs a few kOhm, because the hold capacitor shares into a node of about
1 pF and the first decision comes 4 ns after rd rises. At the track switch's size it took
about 25 fC from the floating node at turn-on (design review of the first circuit, R11),
and its spread from cell to cell was the largest part of the cell offset.

mb_delay_bank places four cells on one input pair and passes ``dummies`` down to
them. It is not a sign-off cell: decks include it as
``.include $ROOT/analog/mb_delay_bank.spice``.

Summing-node reset
------------------

mb_sum_reset sets sump and sumn to the pin vcm from c9 rise to c0 rise, which leaves the node
at zero differential charge and at a defined common level. Each side has its own
mb_boot_gate (wn = wp = 0.84 um, wb = 0.42 um, cb = 2) with terminal a on vcm, so the
bootstrap draws its charge from the pin and not from the node. vcm is 0.9 V from the bench
through 50 Ohm, like vrefp and vrefn. rst enters through its own inverter and a restoring
stage.

========== =====================================================
Port       Description
========== =====================================================
sump, sumn summing node
vcm        common level of the summing node, 0.9 V
rst        reset, high from c9 rise to c0 rise
vdd, vss   supply
========== =====================================================

mb_core passes vcm from its own pin of that name, which follows vrefn in its port list.

Benches
-------

Each post script reads the binary raw file or the text file of its deck and has a test
file in tests/ (run with ``tclsh tests/NAME.test``).

================= ============================================== ===========================
Bench             Stimulus                                       Figures
================= ============================================== ===========================
boot_gate_ron     seven switches from 0.4 V to 1.4 V, 20 uA      ron_max_ohm, vgc_max_v,
                                                                 vgc_over_vdd, stress_max_v,
                                                                 stress_over_vdd
track_step        0.6 V differential step through 2 kOhm         track_tau_ns (as used),
                                                                 track_tau_bare_ns (no dummy)
track_hold_read   -0.3, 0 and 0.3 V held and read onto a node    pedestal_lsb,
                  with two cells holding 0 V and 0.4 pF a side   gain_error_pct
cell_charge       four cells, each alone on a node reset to vcm  cell_offset_lsb, cell_gain,
                  with 0.5 pF a side, holding -0.3, 0 and 0.3 V  hold_offset_mv, hold_gain,
                  in successive periods with the core's timing   hold_ff
cell_sensitivity  one cell, the reset and the CDAC on one node,  offset_estimate_lsb and a
                  each device's threshold shifted by 20 mV       ranked table
sum_reset         node 0.2 V below vcm and 0.2 V apart, reset    residue_positive_lsb,
                  for 10 ns                                      residue_negative_lsb,
                                                                 reset_cm_v
================= ============================================== ===========================

vgc is the largest voltage from a device's gate to its drain or source, and stress the
largest between any two of its four terminals, both over the whole transient. In
cell_charge the charge that a cell puts on its node is the step of the node's differential
voltage across the read times the node's capacitance a side, which a calibration charge of
11 fC in the last read measures. One element LSB is the charge of C_h at 6.25 mV, C_h being
measured on a lone 48-unit array. A straight line through the three levels gives the cell's
offset and its charge per volt (cell_gain, about 1.68 because the hold node's junctions hold
charge too), and the same fit of the hold node's differential just before rd gives the
track switch's part alone. The figures are the first cell's. The post script prints every
cell's line, and the statistics below use all four. cell_sensitivity prints the held charge
moved per volt of threshold for each device of the positive track and read switches and of
the CDAC's bit 6 parallel switch, and ranks them by that times the device's threshold
sigma.

The tracking time constant is the 10 % to 90 % time of the hold node's differential step
divided by ln 9.

Results
-------

Schematic runs of ``signoff sim signoff/mitral_beam.toml BENCH --corner CORNER``, with
``-j`` and ``--out`` added.

====================== ========= ========= ========= ===================================
Figure                 typical   slow_cold fast_hot  First circuit (typ, slow, fast)
====================== ========= ========= ========= ===================================
ron_max_ohm            263.2     319.6     240.5     256.3, 309.3, 235.3
vgc_max_v              2.076     1.905     2.237     1.947, 1.785, 2.110
vgc_over_vdd           1.153     1.176     1.130
stress_max_v           2.870     2.755     2.971
track_tau_ns           0.509     0.624     0.417     0.514, 0.628, 0.421
track_tau_bare_ns      0.345     0.441     0.270     0.350, 0.446, 0.275
residue_positive_lsb   0.002     0.005     0.005     0.953, 5.275, 0.035 (0.84 um gates)
residue_negative_lsb   -0.002    -0.005    -0.005    -0.953, -5.275, -0.035 (0.84 um gates)
reset_cm_v             0.898     0.899     0.898     0.894, 0.860, 0.899 (0.84 um gates)
====================== ========= ========= ========= ===================================

The first circuit's figures are from the earlier version of this description. With its
two gates at 0.84 um and cb = 2, the reset to vcm left 0.95, 5.3 and 0.04 LSB of a 0.2 V
difference at typical, slow_cold and fast_hot; at the read switch's size (1.68 um, cb = 3)
it leaves 0.002, 0.005 and 0.005 LSB, and at most 0.018 LSB at the crossed corners
(design failure note "The reset to vcm leaves part of a large difference"; row
reset_residue). The pedestal and gain error of track_hold_read were not rerun.

Cell offset under mismatch
--------------------------

The per-cell offsets repeat every four conversions, and no fit of offset and gain removes
them. The table gives the sigma over the four cells of each sample, from ``cell_charge
--corner typical --samples 8`` (32 cells, schematic), for the first circuit, for the three
recorded attempts that led to the present circuit, and for it.

.. list-table::
   :header-rows: 1
   :widths: 34 8 12 12 10

   * - Circuit
     - Cells
     - Cell offset (element LSB)
     - Hold node offset (element LSB)
     - Charge per volt (sigma)
   * - first circuit: xdis 0.42 x 0.15 um, read switch at the track switch's size
     - 32
     - 1.41
     - 0.77
     - 0.11 %
   * - 1: xdis 1.5 x 0.5 um, xin, xbot and xcas doubled in width and length
     - 16
     - 3.05
     - 0.17
     - 0.75 %
   * - 2: as 1, read switch wn = wp = 0.84 um, wb = 0.42 um, cb = 2
     - 4
     - 1.74
     - 0.21
     - 0.95 %
   * - 3: first circuit with xdis 1.5 x 0.5 um and the read switch of 2
     - 8
     - 0.85
     - 0.27
     - 0.44 %
   * - 3 with xin 1 um long in the read switch (lb = 1)
     - 32
     - 0.67
     - 0.31
     - 0.36 %
   * - as the line above, read switch wn = wp = 1.68 um, cb = 3
     - 32
     - 0.57
     - 0.30
     - 0.14 %
   * - present: as the line above, reset gates to vcm at the read switch's size
     - 32
     - 0.53
     - 0.30
     - 0.06 %

Runs that were stopped before eight samples give fewer cells. Two further circuits, with
the timing devices of every boot gate at 0.84 x 0.3 um or longer and with MIM capacitors
on pgate, hold and the discharge node, gave 1.87 (8 cells) and 2.24 element LSB (12 cells),
because the longer overlap of xin and xhold took more charge from the node. The row
cell_offset asks for 0.5 element LSB, the plan's figure for a cell offset with which five
samples of the main row stay within 1.5 LSB. On the first cell alone, as the row counts it,
the present circuit gives 0.55 (`signoff sim signoff/mitral_beam.toml cell_charge --corner
typical --samples 8`; 0.60 before the reset gates were widened), so the row is still open.
The main row itself holds under mismatch: beamformed_conversion_mismatch is met over its five
samples (see the README).

cell_sensitivity on the first circuit ranked the devices of the positive track switch
as follows (typical, schematic; the run reached the time limit of 30 minutes after the track
switch and the first read device, and has 120 minutes now). The sigma is the PDK's
threshold sigma of the device, and the last column their product a side.

============ ============ =============== ========== ===========
Device       W x L (um)   LSB per mV      Sigma (mV) LSB a side
============ ============ =============== ========== ===========
xdis         0.42 x 0.15  -0.0173         55.5       0.96
xin          0.84 x 0.15  0.0124          24.3       0.30
xbot         0.84 x 0.15  0.0100          24.3       0.24
xmn          4 x 0.15     0.0192          6.9        0.13
xcas         0.84 x 0.15  -0.0033         24.3       0.08
============ ============ =============== ========== ===========

The first read device, the read switch's input inverter nfet, gave 0.23 LSB a side. An
exploratory deck (one read switch between a floating 1 pF node at 0.9 V and 0.17 pF, each
device shifted by 20 mV, ``ngspice -b`` at typical) put xstart (0.72), xin (0.65), xholdn
(0.50) and xtop (0.37 element LSB a side) first in the read switch, all of which set how
long xin and xhold conduct together. The CDAC's switches were not ranked: the deck lists
bit 6's parallel switch, but no run reached it.

On the present circuit the same bench ranks the track switch first, at 0.59 element LSB
sigma for a cell against 0.16 for the read switch, and estimates 0.61 in all against the
0.57 measured (``cell_sensitivity --corner typical --samples 0``, schematic, read from its
run to its end):

============ ============ =============== ========== ===========
Device       W x L (um)   LSB per mV      Sigma (mV) LSB a side
============ ============ =============== ========== ===========
track xbot   0.84 x 0.15  0.0126          24.3       0.31
track xin    0.84 x 0.15  0.0088          24.3       0.21
track xmn    4 x 0.15     0.0155          6.9        0.11
track xcas   0.84 x 0.15  -0.0039         24.3       0.09
track xdis   1.5 x 0.5    -0.0178         5.3        0.09
read xcas    0.42 x 0.15  0.0011          55.5       0.06
============ ============ =============== ========== ===========

The CDAC's bit 6 parallel switch, measured in the same run on the charge that it adds with
the cell, ranks xstart (0.32 element LSB a side), xtop (0.20), xholdn (0.20) and xinvn
(0.18) first, 0.74 element LSB (0.25 LSB of the code) for the bit in all: the same
overlap of xin and xhold, with terminal a on the floating node. That is a bit weight error
and not a cell pattern, and the CDAC's switches keep the default lb.

xbot and xin of the track switch are the next to lengthen. An exploratory deck of the track
switch alone put the track part at 0.42 element LSB with both at 1.68 x 0.3 um and the
timing devices at 0.84 x 0.3 um, but that set raised the read switch's share in the cell
bench, so it needs the read switch's own sizes kept apart.

Beamformed conversion
---------------------

beamform prints the mean error after the fit of the conversions that share a residue mod 4,
which is where a cell's own offset shows, and the largest of the four as pattern_lsb.

========================= ========= ======= ============================== ==========
Run                       Error     Gain    Mean error by conversion mod 4 Circuit
========================= ========= ======= ============================== ==========
typical                   0.915     1.028   +0.08 +0.04 -0.36 +0.24        first
typical, sample 1         2.194     1.029   -0.31 -0.09 -0.73 +1.13        first
slow_cold                 0.427     1.027   +0.10 -0.20 +0.13 -0.03        first
fast_hot                  1.079     1.011   +0.12 +0.04 -0.42 +0.26        first
typical                   0.843     1.016   -0.06 +0.19 -0.43 +0.29        present
typical, sample 1         0.738     1.017   -0.03 -0.01 +0.15 -0.11        present
typical, sample 2         0.633     1.022   -0.14 -0.04 -0.06 +0.23        present
typical, sample 3         0.947     1.019   -0.32 -0.02 -0.08 +0.42        present
typical, sample 4         0.802     1.020   +0.33 -0.09 -0.38 +0.14        present
typical, sample 5         0.537     1.016   -0.20 +0.06 -0.05 +0.18        present
slow_cold                 0.516     1.010   +0.14 -0.21 +0.08 -0.01        present
fast_hot                  0.851     1.031   +0.27 -0.23 -0.09 +0.04        present
========================= ========= ======= ============================== ==========

Errors are in LSB after the fit of offset and gain, from ``signoff sim
signoff/mitral_beam.toml beamform --corner C``, with ``--samples 5`` at typical and
``--samples 0`` at the other corners, schematic. The first circuit's runs have 48 separate
units a hold array; with one instance each its typical error moved from 0.915 to 0.917 LSB. The
five samples of the present circuit give 0.54 to 0.95 LSB, so the row
beamformed_conversion_mismatch (every sample within 1.5 LSB) is met, against 1.07 to 2.19
LSB for the first circuit. The code gain moved by -1.2 %, -1.7 % and +2.0 % at typical,
slow_cold and fast_hot. The range bench then gives a code step of 6.128, 6.180 and 6.076 mV
at typical, slow_cold and fast_hot, inside 6.0625 to 6.4375 mV but only 0.2 % above the
minimum at fast_hot, with codes 0 and 255 at full scale and none pinned at 90 % (``signoff
sim signoff/mitral_beam.toml range --corner C --samples 0``, schematic).

Gate stress
-----------

No gate-to-channel voltage may exceed vdd. boot_gate_ron and beamform measure it over the
whole transient, the latter on one boot gate of each kind in the core: the track and read
switches of the first cell, the positive reset gate and the positive parallel switch of
each CDAC bit.

=================================== ========= ========= =========
Largest gate-to-channel voltage     typical   slow_cold fast_hot
=================================== ========= ========= =========
boot_gate_ron bench, first circuit  1.947 V   1.785 V   2.110 V
boot_gate_ron bench                 2.076 V   1.905 V   2.237 V
the same over vdd                   1.153     1.176     1.130
beamform, core                      2.172 V   2.014 V   2.334 V
the same over vdd                   1.206     1.243     1.179
=================================== ========= ========= =========

The core figures are from ``beamform --corner typical --samples 5`` (the nominal run),
``--corner slow_cold --samples 0`` and ``--corner fast_hot --samples 0``, schematic. At
typical and slow_cold the largest is xtop of a CDAC bit 0 or the reset gate, at fast_hot
xcas of the same gates, whose gate is pulled below vss while its own gate sits at vdd.

The excess comes at turn-on, on xtop: onx's rising edge lifts pgate above vdd through the
gate-drain capacitance of xstart and xpgup while the gate is still at vss, and the larger
xdis now pulls the gate 0.22 V below vss as it turns off (boot_gate_ron at typical). In the core the control
edges arrive faster than from the bench's 50 Ohm source, so the excess is larger there.
Three changes were tried on an exploratory deck of the gate alone (``ngspice -b`` at
typical, between a 1 pF node and a 0.17 pF hold), each against 1.93 V for the first
circuit:

* a 1 x 1 um MIM capacitor from pgate to the top plate: xtop fell to 1.89 V, and the hold
  node then rose to 1.91 V when onx rose;
* a 2 x 2 um capacitor from pgate to vdd and 1 x 1 um from hold to vss: 1.885 V, with xchg
  and xholdn next at 1.86 V;
* the same with the larger xdis and 1 x 1 um on its drain: 1.94 to 1.95 V on the bench.

None reached 1.8 V. After the largest term, each control inverter's own output is kicked 35
to 50 mV past its rail through gate-drain capacitance by a 100 ps input edge (onb at 1.85
V at typical), which no sizing removes. The capacitors also lengthen the overlap of xin and
xhold, and with them the cell offset rose to 1.9 to 2.2 element LSB, so the present circuit
has none. The row boot_gate_stress stays open.

Between any two terminals the figure is larger by construction: the bootstrapped gate sits
at v(a) plus about 0.85 vdd over a p-substrate at vss, so xmn, xin and xfollow see up to
2.7 V from gate to bulk and xcas up to v(a) plus a threshold from drain to source. Only
isolated p-wells tied to terminal a would bring those within vdd.
