The cosimulated logic did not load under a path with capitals
=============================================================

CI on a clean clone in a folder whose name had capitals (/tmp/ci.yeHN) ran beamform for an
hour without a result. ngspice lower-cases the string in d_cosim's sim_args, so the model
card asked Icarus for /tmp/ci.yehn/main/build/cosim/mb_sar_cosim.vvp, which does not exist.
Icarus printed "Unable to open input file", d_cosim warned of mismatched port counts, and the
transient went on with every control line held low. No reset edge came, so every measure of a
period start failed, and the comparator check then stepped in 10 ns from 10 ns to the 20 s
that `vector(21)` had left in its last entry. The same deck in a lower-case folder ran as
before.

The decks now name the logic without a path (sim_args=["mb_sar_cosim.vvp"]), and their
.control block links build/cosim/mb_sar_cosim.vvp into the run folder before the run, since
ngspice keeps the case of a .control line and d_cosim opens its file when the run starts.
power runs its ngspice in its own run folder for the same link. beamform starts its period
starts at zero, so that a missing reset edge ends its loops at once, and beamform and power
fail on Icarus's message or the port-count warning in the log. `signoff sim
signoff/mitral_beam.toml range --corner typical` in a clone under /tmp/Upper.Case linked the
logic and converted (schematic blocks, extracted comparator).
