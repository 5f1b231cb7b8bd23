Points of the noise integration
===============================

On the extracted comparator, ``tclsh tests/comparator_benches.tcl`` failed its known
answer: a 10 kOhm resistor copied into the input gave 571.34 uV where 549.99 uV was
expected, and 40 kOhm gave 1052.7 uV against 1006.1 uV. The printed input-noise spectrum
showed exactly 4kTR added at every frequency, but inoise_total at 20 points a decade was
10 % above the integral of that spectrum. At 200 points a decade inoise_total agrees with
the integral within 0.1 %, and the test passes. The same test had passed on the schematic
at 20 points.
