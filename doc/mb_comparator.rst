mb_comparator
=============

mb_comparator decides the sign of the differential charge on the summing node. It is a
StrongARM latch followed by two inverters on each side and an SR latch of NAND gates, and
it is untrimmed. The latch evaluates while clk is low and en is high, and resets while
clk is high. outp goes high when inp is above inn.

The clock pin drives an input inverter and a NAND gate with the buffered en, whose
output drives the tail device and the four reset devices through one inverter. en
changes only while clk is high, so the gate passes no short pulse. In a conversion en is
high from the rising edge of c1 to that of c9, and the comparator fires at the falling
edges of c1 to c8.

Each latch node drives an inverter of its own, because a NAND gate there would load the
node by an amount that depends on the held decision. The SR latch holds each decision
through the reset phase. Its third NAND input forces outp low and outn high while en is
low, so every simulation and every conversion starts from a defined state. The other
NAND has its third input tied high, so both outputs drive the same load.

The comparator is drawn. Every bench of the project simulates its extracted netlist
(capacitance only), and the schematic carries no estimated wire loads.

Ports
-----

======  =========  ====================================================================
Port    Direction  Description
======  =========  ====================================================================
inp     in         summing node, positive side (about 1 pF)
inn     in         summing node, negative side
clk     in         100 MHz clock, evaluates while low
en      in         comparator enable, changes only while clk is high
outp    out        decision, high when inp is above inn, drives about 10 fF
outn    out        complement of outp, loaded like outp
vdd     supply     1.62 V to 1.98 V
vss     supply     ground
======  =========  ====================================================================

The summing node's common mode at the decisions is planned to lie between 0.75 V and
1.0 V; beamform measures it at every corner (cm_min_v, cm_max_v). The comparator's decks
run at 0.75 V by default, so the specification's rows sit at the bottom of that range, and
the project's rows at 1.0 V hold the top. The comparison below was made while the default
was 0.9 V, and gives all three levels.

Devices
-------

Matched devices are separate instances, so that each draws its own mismatch. The junction
areas of the schematic are those of the drawn strips.

=====================  ======  ==========  =========  =================================
Device                 Type    W (um)      L (um)     Sized for
=====================  ======  ==========  =========  =================================
input pair (xinp/n)    nfet    24 (4 x 6)  0.5        offset (12 um2) and noise
end dummies (xdummy*)  nfet    6           0.5        gate on vss, from a drain to tail
tail (xtail)           nfet    2           0.15       integration time, noise bandwidth
latch nfet (xlnm/p)    nfet    2           0.3        offset referred to the input
latch pfet (xlpm/p)    pfet    2           0.15       regeneration speed
reset (xr*)            pfet    0.5         0.15       full reset within the high phase
clock driver           n/p     1 / 2       0.15       tail on in well under 100 ps
output inverters       n/p     0.5 / 1     0.15       light load on the latch nodes
SR latch NAND3         n/p     1 / 1       0.15       10 fF of load and its wire
=====================  ======  ==========  =========  =================================

Layout
------

``make layout`` runs layout/mb_comparator.tcl in Magic, which places the kit's generated
devices and wires them, and writes build/layout/mb_comparator.gds. ``make layout-plot``
redraws doc/mb_comparator_layout.png from that file with layout/plot.py. The cell is
17.2 um by 40.0 um (687.7 um2) and symmetric about its vertical axis.

.. image:: mb_comparator_layout.png
   :width: 210

From the bottom up the cell holds four bands between horizontal met1 rails that carry
the taps: the clock inverter, clock gate, driver and enable inverters with the tail
device on the axis; the input pair; the latch nfets below the latch pfets and reset
devices; and the output inverters below the SR latch. The rails are vdd, vss, vss, vdd
and vss from the bottom, so the nwells and the substrate are tied inside the cell. met3
spines at the left (vss) and right (vdd) edges join the rails. Within a band, pfets and
nfets face each other with their gate contacts across a channel, supply strips run
straight to the rails in met1, met2 joins strips and crosses the channels, and met3
carries the verticals between bands.

The input pair is two rows of six 6 um fingers (A is inp, B is inn, D a dummy):

::

    row 2:  tail | D | dp | B | tail | A | dm | A | tail | B | dp | D | tail
    row 1:  tail | D | dm | A | tail | B | dp | B | tail | A | dm | D | tail

Each row is symmetric about the axis, and row 2 is row 1 turned by 180 degrees with inp
and inn, dm and dp exchanged, so the two inputs see the same wiring. The dummies' gates
are on vss and their outer strips on the tail, so that they add no junction to dm or dp.
The latch, reset devices, output inverters and SR latch mirror about the axis. Wiring
that couples to the latch and integrating nodes is mirrored as well: the tail rises on
two trunks either side of the eval trunk, eval enters the latch channel at its middle
level between the xm and xp cross links with a riser that reaches as far past each, and
the vdd feed of the outp NAND's third input mirrors the eni trunk of the outn NAND.

Ports are labelled in the top cell: inp and inn on met3 trunks at x = -4 um and +4 um,
clk and en on met1 at the gates of the clock inverter and the first enable inverter, outp
and outn on met2, and vdd and vss on the spines.

``signoff run signoff/mb_comparator.toml`` passes drc (the kit's KLayout deck and Magic's
full rules) and lvs, and gives 106.2 fF of wiring capacitance. The matched nodes
extract as follows (each node's wiring capacitance summed over its neighbours, from
``signoff extract signoff/mb_comparator.toml mb_comparator``):

=============  ===============  ==============  ====================================
Nodes          Wiring (fF)      Junction (um2)  Largest couplings (fF)
=============  ===============  ==============  ====================================
dm / dp        10.39 / 10.41    5.95 each       tail 4.7, own input 2.6, vss 1.6
xm / xp        5.22 / 5.19      1.31 each       vdd 1.5, each other 1.1, vss 0.9
outp / outn    4.70 / 4.68                      vdd 1.3, each other 1.0
tail           19.26            14.5            dm 4.7, dp 4.7
eval           9.61                             xm 0.8, xp 0.8
=============  ===============  ==============  ====================================

Results
-------

The schematic and the extraction are compared on this version with the runs below, where
C is the corner. A row gives its common mode where it differs from 0.9 V.

- decision time and supply current: ``signoff sim signoff/mitral_beam.toml
  comparator_speed --corner C --at common_mode=0.7,0.75,0.9,1.0`` (extracted), and the
  same with ``--schematic``
- offset over mismatch: ``signoff sim signoff/mitral_beam.toml comparator_offset
  --corner typical --samples 40 --at common_mode=0.75,0.9,1.0`` (extracted), and
  ``signoff sim signoff/mitral_beam.toml comparator_offset --schematic --corner typical
  --samples 40`` (schematic, which runs every row's common mode)
- offset without mismatch: ``signoff sim signoff/mitral_beam.toml comparator_offset
  --corner C --samples 0``, and the same with ``--schematic``
- noise estimate: ``signoff sim signoff/mitral_beam.toml noise --corner C --at temp=85
  --at common_mode=0.75,0.9,1.0`` (extracted), and ``signoff sim signoff/mitral_beam.toml
  noise --schematic --corner typical --at temp=85`` (schematic)

================================  ==========  ===========  ===========  ===============
Figure                            Corner      Schematic    Extracted    Target (limit)
================================  ==========  ===========  ===========  ===============
decision time at 1 mV             slow_cold   1.23 ns      1.75 ns      2 ns (3 ns)
decision time at 1 mV, 0.75 V     slow_cold   1.95 ns      2.78 ns      (3 ns)
decision time at 1 mV, 1.0 V      slow_cold   1.15 ns      1.63 ns      (3 ns)
decision time at 1 mV             typical     0.87 ns      1.25 ns
decision time at 1 mV             fast_hot    0.70 ns      1.00 ns
offset sigma, 40 samples          typical     1.83 mV      1.90 mV      2 mV (8 mV)
offset sigma, 0.75 V              typical     1.75 mV      1.82 mV      (8 mV)
offset sigma, 1.0 V               typical     1.94 mV      1.98 mV      (8 mV)
offset without mismatch           typical     0.015 mV     -0.085 mV
offset without mismatch           slow_cold                -0.083 mV
offset without mismatch           fast_hot                 -0.085 mV
noise estimate, 85 C              typical     0.121 LSB    0.109 LSB    (0.4 LSB)
noise estimate, 85 C, 0.75 V      typical     0.118 LSB    0.107 LSB    (0.4 LSB)
noise estimate, 85 C, 1.0 V       typical     0.122 LSB    0.110 LSB    (0.4 LSB)
noise estimate, 85 C              slow_cold                0.105 LSB    (0.4 LSB)
noise estimate, 85 C              fast_hot                 0.120 LSB    (0.4 LSB)
noise estimate, 85 C, 0.75 V      fast_hot                 0.115 LSB    (0.4 LSB)
noise estimate, 85 C, 1.0 V       fast_hot                 0.122 LSB    (0.4 LSB)
comparator noise, 85 C            typical     314 uV       281 uV       450 uV
comparator noise, 85 C            fast_hot                 289 uV       450 uV
supply current, en high, 100 MHz  typical     26.2 uA      35.9 uA
supply current, en high, 100 MHz  slow_cold   23.5 uA      32.3 uA
supply current, en high, 100 MHz  fast_hot    30.2 uA      41.1 uA
================================  ==========  ===========  ===========  ===============

The noise estimate at slow_cold is 0.103 LSB at 0.75 V and 0.105 LSB at 1.0 V.

The wiring capacitance slows the extracted comparator by about 42 % at every corner and
common mode above, and raises its supply current by about 37 %. Exploratory copies of the
slow_cold run at 0.75 V (2.78 ns) without the extracted capacitance of one group of nodes
gave 2.50 ns without dm and dp, 2.54 ns without the output nodes (sm, sp, smb, spb, outp,
outn), 2.57 ns without xm and xp, and 2.65 ns without the tail or without eval. At 10 MS/s,
with eight decisions a conversion, the extracted supply current at typical gives about
52 uW, against a design target of 30 uW.

The offset sigma of the schematic and of the extraction differ by less than the spread
that 40 samples leave (about 11 %), and the two netlists draw differently because the
extraction splits the input pair into its fingers. The extracted comparator's noise is
lower than the schematic's because its integration time is longer (0.350 ns against
0.271 ns at typical and 27 C, ``signoff sim signoff/mitral_beam.toml comparator_noise
--corner typical``, with ``--schematic`` for the schematic). The offset without mismatch
is within the offset bench's 0.1 mV step on the extraction.

Common mode
-----------

The comparator's input pair is nfets, so its speed falls steeply as the summing node's
common mode drops toward their threshold. At slow_cold:

===============  ==============  ==============
Common mode (V)  Schematic (ns)  Extracted (ns)
===============  ==============  ==============
0.65                             no decision
0.7              2.89            4.15
0.75             1.95            2.78
0.8                              2.18
0.9              1.23            1.75
1.0              1.15            1.63
===============  ==============  ==============

The 0.65 V and 0.8 V figures come from ``signoff sim signoff/mitral_beam.toml
comparator_speed --corner slow_cold --at common_mode=0.65,0.7,0.75,0.8,0.9,1.0`` on the
same layout. At 0.65 V the extracted comparator makes no decision within the bench's half
cycle, and at 0.75 V it meets the 3 ns limit with 0.22 ns to spare. The project rows
comparator_speed_common_mode, comparator_offset_common_mode and noise_common_mode hold
the three figures to the specification's limits at 1.0 V, and the specification's rows
comparator_speed, comparator_offset and noise hold them at the decks' 0.75 V.

In the whole chain the extracted comparator gives a worst error after the fit of
0.455 LSB at slow_cold, 1.028 LSB at typical and 1.320 LSB at fast_hot, with no
undecided comparator output at any rising clock edge (``signoff sim
signoff/mitral_beam.toml beamform --corner C --samples 0``, schematic for every other
block). The analog supply power of those runs is 66.2 uW, 83.2 uW and 121.0 uW.

Benches
-------

The decision-time bench feeds the inputs from a source through 300 Ohm into 1 pF per side
and swaps the sign of a 1 mV differential at every rising edge, so each decision follows
a reset in which the SR latch held the opposite one. It measures from the fall of the
clk pin through vdd/2 to the crossing of outp through vdd/2, for a rising and a falling
outp, and prints the slower one as decision_ns. It also prints the supply current as
supply_ua. Its common_mode parameter sets the source's common level.

The offset bench ramps the differential input by 1 mV a cycle from -48 mV to +48 mV,
then by 0.1 mV a cycle over 4 mV around the first threshold. The threshold of each pass
is the mean of the input at the first high decision and at the last low one. A pass that
starts high or ends low gives no threshold and the run fails. The bench runs with
``.option trtol=1``, because a looser truncation-error bound gave false decisions. Its
common_mode parameter sets the ramp's common level.

The noise bench is an estimate, because ngspice has no periodic noise analysis. One
copy of the comparator evaluates with its integrating and latch nodes held at vdd
through 1 H inductors, which are open at the analysis frequencies, so its operating
point is that of the start of evaluation. The input-referred noise density of that
copy is integrated from 1 kHz to 1/(2 T) at 200 points a decade, where T is the time
that a second, clocked copy takes from the mid-rise of its tail clock until its
integrating nodes reach half the supply. The bench prints T as integration_ns. The
timing transient runs on the configuration's KLU solver and the noise analysis on the
default one. As a check of this bandwidth, white noise of known density was added at the
input of a transient run at typical on an earlier sizing (integration time 0.26 ns).
Over 200 decisions at plus and minus 1 mV it gave a noise sigma of 0.87 mV, where the
estimate gives 0.99 mV, so the estimate is on the safe side. This check is not part of
the benches.

The noise command bench (benches/noise.tcl) takes the common mode of a row's ``at`` list
(SIGNOFF_COMMON_MODE, 0.75 V when a row gives none) to its comparator deck and to the bias
of the summing node in its capacitance deck, and prints it as common_mode_v. The
capacitance deck expands the core once and reads the node three times, with every switch
open, with three cells read and with every CDAC bit connected, altering two sources between
the analyses; the three decks it replaced took 150 s a run against 60 s at typical.

Tests
-----

``tclsh tests/comparator_benches.tcl`` runs the benches at typical with known inputs.

- Decision time: a 0.05 mV rise with a fast fall, and a 1 mV fall with a fast rise,
  give unequal figures, and in each case the overdrive of the faster polarity does not
  move the figure. A run in which outp never rises or never falls must fail.
- Offset: a source of 5 mV and of -23.45 mV in series with the comparator input moves
  the threshold by exactly that amount within 0.12 mV. A source of 60 mV or -60 mV puts
  the threshold outside the ramp, and the run must fail.
- Noise: a resistor of 10 kOhm or 40 kOhm copied into the input adds 4kTR/(2T) to the
  squared figure within 1 %. A common mode of 0 V stops the integrating nodes, and the
  run must fail.
- Noise estimate: at 0.8 V and 85 C the command bench's comparator figure equals the
  noise deck's own at 0.8 V within 0.06 uV and differs from the deck's at 0.9 V by more
  than 1 uV. A common mode of 0.3 V, at which the comparator does not evaluate, and one
  that is not a number must fail.

Planted faults
--------------

Each is a patch in tests/faults/ that signoff applies to a copy, rebuilt by ``make
layout``.

==========================  ============================================  ============================================
Fault                       Slip                                          Caught by
==========================  ============================================  ============================================
comparator_input_finger     the right inp finger of row 1 wired to the    lvs of mb_comparator (signoff/mb_comparator.toml)
                            inn gate strap in the layout script
comparator_tail_size        tail device at a reset switch's size (0.5 um  spec:comparator_speed, 3.076 ns at slow_cold
                            for 2 um), schematic and layout script
comparator_tail_length      tail device at the input pair's length        spec:comparator_speed, 3.67 ns at slow_cold
                            (0.5 um for 0.15 um), schematic and layout    and the decks' 0.75 V
                            script
==========================  ============================================  ============================================

``signoff run signoff/mb_comparator.toml`` caught the first fault, and the second in a
trial entry of that configuration, whose comparator_speed row is the same as the one in
signoff/mitral_beam.toml. The third was planted by hand in a copy (``patch -p1``,
``make layout``, then ``signoff sim signoff/mitral_beam.toml comparator_speed --corner
slow_cold --at common_mode=0.75,0.9,1.0``), which gave 3.67 ns at 0.75 V, 2.25 ns at
0.9 V and 2.02 ns at 1.0 V. Since the decks run at 0.75 V, both circuit faults aim at the
specification's comparator_speed row in signoff/mitral_beam.toml, whose fault check in CI
runs them. The tail-size slip was planted in the schematic alone until
the comparator was drawn, where it gave 2.05 ns and was not caught.

Not yet done
------------

Offset over mismatch was run at typical only. Resistance of the wiring is not extracted.
The power bench has not been run with the extracted comparator. The summing node's real common mode at the
decisions is not yet defined by the core, so the rows at 0.75 V and 1.0 V stand for it.
