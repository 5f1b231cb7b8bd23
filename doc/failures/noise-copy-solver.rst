Transient of the held noise copy
================================

With ``.option sparse`` for the whole comparator noise deck, the timing transient stopped
at once with "Timestep too small" on the extracted comparator, at 85 C and common modes of
0.8 V to 1.0 V, on nodes of the held copy (xdut.sb2, xdut.sm, xdut.clkb). A .nodeset on
the SR latch or a shunt resistance on every node only moved the failure to another common
mode. Both latch nodes of the held copy are held at vdd, so its latch starts balanced.
The transient now runs on the KLU solver that the configuration sets, and the deck turns
to the default solver only for the noise analysis, which refuses KLU. Runs at 0.75, 0.8,
0.9 and 1.0 V then complete at typical, 85 C.
