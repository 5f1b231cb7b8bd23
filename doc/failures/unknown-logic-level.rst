Unknown logic levels left the core without an operating point
=============================================================

With every input pin at 0.9 V at time zero, beamform at typical stopped with "Transient op
failed, timestep too small" (design review of the first circuit, R14). The logic's outputs
are unknown while the operating point is solved, and each dac_bridge then drives its line
at half the supply, so every control input sat at mid-rail and the latches had no side to
fall to. The sine stimulus hid it, because it starts away from zero.

The bridges now drive an unknown level low (out_undef = 0), which is the state that the
logic's reset gives every control line, and the summing node, which floats until the first
reset, starts at 0.9 V through an .ic line. beamform has a parameter quiet, the time before
which every input sits at 0.9 V. `signoff sim signoff/mitral_beam.toml beamform --corner
typical --samples 0 --at quiet=1e-7` (schematic) then ran to its end and converted within
0.725 LSB after the fit (gain 1.018), against 0.843 LSB for the same circuit with the
sines running from time zero.
