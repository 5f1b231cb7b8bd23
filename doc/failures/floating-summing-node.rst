The summing node had no common level
====================================

The reset shorted sump to sumn and nothing set their level, so the node's common mode was
whatever charge the switches had left. A whole-core run at typical measured 0.67 to 0.72 V
at the comparator's decisions and 0.43 V during the reset, and 0.57 to 0.64 V at fast_hot,
where the comparator decides slowly or not at all (design review of the first circuit,
R11 and R15).

mb_sum_reset now sets each side to a new pin vcm, 0.9 V from the bench through 50 Ohm,
with the bootstrap of both reset gates drawn from vcm. beamform prints the level at the end
of each reset and at every decision (c1 to c8 fall) of the sixteen conversions:

========== ================= ================= =======================================
Corner     At the decisions  End of reset      Run
========== ================= ================= =======================================
typical    0.793 to 0.843 V  0.900 V           ``beamform --corner typical --samples 5``
slow_cold  0.799 to 0.850 V  0.888 V           ``beamform --corner slow_cold --samples 0``
fast_hot   0.765 to 0.830 V  0.900 V           ``beamform --corner fast_hot --samples 0``
========== ================= ================= =======================================

The runs are ``signoff sim signoff/mitral_beam.toml`` on the schematic. The level still
falls by 40 to 140 mV after the reset, because the read and CDAC switches take their
bootstrap charge from the node.
