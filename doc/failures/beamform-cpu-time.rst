beamform takes half an hour on one thread
=========================================

beamform took 27 to 29 minutes a corner on one thread on an eight-core machine while up to
eight runs shared its eight cores (`signoff sim signoff/mitral_beam.toml beamform --corner
C`, schematic, first circuit), against a target of 10 minutes. ngspice's own accounting of
a 300 ns run at typical gives 95 s to expand the kit's subcircuits and 26 s to parse the
netlist, then 211 s of transient analysis for 3,554 accepted and 828 rejected time points
at 4.6 Newton iterations each, 160 s of it loading the devices (about 1,700 MOSFETs, 1,400
of them in 78 boot gates). The transient tolerance cannot be relaxed, because ngspice sets
trtol to 1 whenever XSPICE bridges are present.

Routes tried, at typical on the same machine and load:

* Each hold array as one MIM instance with m = 48 and mult = 48: 29.3 minutes, error
  0.917 LSB against 0.915 with separate units. It saves nothing measurable, because the
  MIM units are cheap next to the MOSFETs, but it is kept.
* `.option bypass=1` with a 1 ns largest step: 21.6 minutes, but the error moved from 0.92
  to 1.84 LSB and the gain from 1.028 to 1.003 (noted separately).
* The 1 ns largest step alone: 1.51 us of 2.08 us after 20 minutes, so no real saving.
* Gear integration: 183 s of analysis on the 300 ns run against 154 s with trapezoidal.

The present circuit takes 29.9 minutes at typical with its stress check. Not fixed: a
shorter run needs fewer devices, for example one control chain shared by the two switches
of a pair, which changes mb_boot_gate's ports and so the CDAC.
