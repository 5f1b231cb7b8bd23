The cosimulated logic did not load under a path with capitals
=============================================================

CI on a clean clone in a folder whose name had capitals (/tmp/ci.yeHN) ran beamform for 85
minutes without a result, and was stopped. ngspice lower-cases the string in d_cosim's
sim_args, so the model card asked Icarus for /tmp/ci.yehn/main/build/cosim/mb_sar_cosim.vvp,
which does not exist. Icarus printed "Unable to open input file", d_cosim warned of
mismatched port counts, and the transient went on with every control line held low (a
120 ns copy of the deck never raised sum_rst, trk or rd). Every conversion was written as
code 0 with a zero ideal sum. With no reset edge the period starts kept what `vector(21)`
had put there, 0 to 20 s, so the comparator check, one measure every 10 ns up to the last
of them, had about two thousand million steps to go.

The decks now name the logic without a path (sim_args=["mb_sar_cosim.vvp"]), and their
.control block links build/cosim/mb_sar_cosim.vvp into the run folder before the run, since
ngspice keeps the case of a .control line and d_cosim opens its file when the run starts.
power runs its ngspice in its own run folder for the same link. beamform starts its period
starts at zero, so that a missing reset edge ends its loops at once, and beamform and power
fail on Icarus's message or the port-count warning in the log. `signoff sim
signoff/mitral_beam.toml range --corner typical` in a clone under /tmp/Upper.Case linked the
logic and gave a code step of 6.1806 mV, as the CI run before the change (schematic blocks,
extracted comparator), and CI then passed in a clone under /tmp/tmp.yZh36nO2Eu.
