A merge left benches without the vcm pin
========================================

The summing-node work added a vcm pin to mb_sum_reset and mb_core while the CDAC work
wrote its benches against the old reset. Merged, benches/noise.tcl kept both sides of a
conflict, with its markers, and cdac_step, cdac_weights and cdac_glitch instantiated
mb_sum_reset one port short, so ngspice stopped with "Too few parameters for subcircuit
type mb_sum_reset" and CI failed in its comparator tests after 221 s. Fixed: the noise
bench's node sits at its common mode and feeds vcm, and each CDAC bench drives vcm from a
0.9 V source through 50 Ohm, as beamform does. A whole `signoff sim` of every bench at
typical after a merge would have shown it before CI; the CDAC figures were rerun on the
merged circuit (the CDAC description, Results and Mismatch).
