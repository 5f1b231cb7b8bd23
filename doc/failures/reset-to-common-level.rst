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
0.52 LSB, so the main rows did not see it.

The CDAC benches then showed it: once their reset was the one to vcm, the bit 6 step in
parallel and anti-parallel differed by -9.5 LSB at slow_cold and -1.06 LSB at typical
(cdac_step, schematic), because the node began each step 41 mV apart and a charge-sharing
step depends on where the node starts. At 0.84 um with cb = 2 the bootstrap capacitor
lifts the gate too little at 1.62 V. Fixed: both gates take the read switch's sizes (wn =
wp = 1.68 um, cb = 3), which leave 0.002, 0.005 and 0.005 LSB of the 0.2 V start at
typical, slow_cold and fast_hot and 0.018 LSB at ss, 85 C (sum_reset, and `make
review-crossed`, schematic); cdac_step's difference went back to -0.001 to -0.005 LSB. The
project row reset_residue now holds the residue within 0.1 LSB at every corner.
