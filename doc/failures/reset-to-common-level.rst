The reset to vcm leaves part of a large difference
==================================================

With each side of the summing node set to vcm through its own mb_boot_gate (wn = wp =
0.84 um, cb = 2), a node that starts 0.2 V apart keeps 0.95 LSB of it after the 10 ns
reset at typical, 5.3 LSB at slow_cold and 0.04 LSB at fast_hot, and the sign follows the
start (sum_reset at each corner, `signoff sim signoff/mitral_beam.toml sum_reset --corner C`,
schematic). The former reset shorted the two sides and left 0.001 to 0.037 LSB: there the two
gates in parallel carried each side's charge straight to the other side, while now each
gate must move its own side to vcm alone. In the core the node enters the reset with the
last residue of a conversion, far below 0.2 V, and beamform at slow_cold converts within
0.52 LSB, so the main rows do not see it. Not fixed in this circuit: wider gates, or a gate from sump to sumn
beside the two to vcm, and then beamform rerun at every corner.
