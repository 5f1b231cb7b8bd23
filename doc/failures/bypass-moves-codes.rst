ngspice's device bypass moves the beamform codes
================================================

To shorten beamform, the deck was run at typical with `.option bypass=1` and the
transient's print step at 1 ns, which also raises the largest internal step to 1 ns
(`ngspice -b` on the run.sp of `signoff sim signoff/mitral_beam.toml beamform --corner
typical`, schematic). It took 21.6 minutes against 29.3 and gave an error of 1.84 LSB and
a gain of 1.003, against 0.92 LSB and 1.028 without the options. Bypass reuses a device's
last evaluation while its terminal voltages move less than the tolerances, and the
charge that it then books on the floating summing node is wrong by more than the SAR can
tolerate. The 1 ns step alone saved under a tenth of the time. Neither option is used.
