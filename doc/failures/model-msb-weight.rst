The model's SNDR missed at slow_cold and fast_hot
================================================

The sndr bench met 43 dB at typical but not at the other two corners. The spectrum was
dominated by distortion there, and the cause was the weight of CDAC bit 6 that the model's
characterisation found. In the core deck at slow_cold bit 6 weighs 1.168 element volts
against twice bit 5's 0.611 (4.4 % light), so that bit 6 is 1.3 to 1.6 LSB lighter than the
lower bits together and the model loses codes next to mid-scale. At typical bit 6 is 0.7 %
light and at fast_hot 2.2 %. The cdac_weights testbench, which weighs each bit from a node
near zero and lets it settle for 10 ns, finds bit 6 heavier than the lower bits by 1.38,
1.50 and 0.80 LSB at typical, slow_cold and fast_hot, and the transistor runs of the main
row at slow_cold show no missing code near mid-scale. The characterisation's weight and
the circuit's disagreed, and at first which term of the deck (the loads that scale each node reading,
taken from an ac deck at 85 C, the charge that bit 6's boot gate draws as it connects at
90 % of full scale, or the node's own readings) makes the difference was not separated.

Three attempts were run before the cause was found, each a whole sndr bench
(``signoff sim signoff/mitral_beam.toml sndr --corner NAME --samples 0``):

=============================================================== ========= ========= =========
Attempt                                                         typical   slow_cold fast_hot
=============================================================== ========= ========= =========
controls 1.05 ns after the clock, node read at the clock's fall 46.37 dB  37.35 dB  41.83 dB
controls 2.75 ns after the clock as in the transistor benches,  46.18 dB  36.60 dB  41.57 dB
node read where the comparator's delayed clock falls
the same, node read 0.1 ns before that fall, away from the                36.90 dB
comparator's kickback
=============================================================== ========= ========= =========

The second was kept, because it times the deck as the transistor benches time the core. The
third changed nothing that matters.

Cause
-----

The bits' loads were wrong. They came from an ac deck at 85 C, in which the boot gates are
not bootstrapped, and were shared among the bits by unit count. A bit's weight is the node's
charge after it connects less that before, and the charge is the node's voltage times its
capacitance, so a load that is off by a few per cent moves the weight by that much of the
node's voltage. With the node at 0.17 V after bit 6 at slow_cold, the weight moved by more
than a code. Running the core deck at 0.4 V instead of 0.72 V on every element, with the
same connections, moved bit 6's margin over the lower bits at slow_cold from -1.56 to -0.48
LSB, and the same pair of runs gave each bit's load from the ratio of the two nodes'
differences. Those loads were 0.327 after bit 6 and 0.700 after bit 0 at slow_cold against
0.354 and 0.703 from the ac deck, and the lower bits' share was up to four times the unit
count's, because a load found this way also carries the part of a bit's charge that depends
on the node's level. A third conversion at 0.2 V or 0.56 V instead of 0.4 V moved the
margin at fast_hot by at most 0.13 LSB, so the linear model holds over that range.

Fix
---

The core deck runs a third conversion, c, at 0.4 V with a's connections, and the loads come
from a and c (benches/lib/model_characterise.tcl; model description, Characterisation). With
the circuit unchanged, the development runs
(``signoff sim signoff/mitral_beam.toml sndr --corner NAME --samples 0``; schematic blocks,
extracted comparator) gave 44.52, 47.28 and 40.98 dB at typical, slow_cold and fast_hot, and
the model's codes of the main row, against the transistors' codes of the CI run before the
change, differed by 0.500, 0.000 and 0.433 LSB rms (the bench's own model step, run on its
own with that run's netlists).

fast_hot still missed, and the characterisation now found bit 6 0.65 LSB lighter than the
lower bits together there, and 0.10 and 0.83 LSB heavier at typical and slow_cold, against
1 LSB for a binary array. Runs of the model alone on the sndr bench's parameters showed that
bit 6's weight alone set the distortion: 1 LSB more on bit 6 gave 45.8, 44.7 and 47.2 dB at
fast_hot, slow_cold and typical, while the comparator's offset, the noise and the loads'
scale moved fast_hot by under 0.1 dB. Bit 6 was therefore given one unit over binary on each
side (65 units, CDAC description). The sndr bench then gave 47.45, 46.63 and 43.60 dB at
typical, slow_cold and fast_hot, with bit 6 0.73, 1.43 and -0.08 LSB over the lower bits
(same command, after the change).
