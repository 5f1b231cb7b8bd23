beamform takes half an hour on one thread
=========================================

beamform took 27 to 29 minutes a corner on one thread on an eight-core machine while up to
eight runs shared its eight cores (`signoff sim signoff/mitral_beam.toml beamform --corner
C`, schematic, first circuit), against a target of 10 minutes. ngspice's own accounting of
a 300 ns run at typical gives 95 s to expand the kit's subcircuits and 26 s to parse the
netlist, then 211 s of transient analysis for 3,554 accepted and 828 rejected time points
at 4.6 Newton iterations each, 160 s of it loading the devices (about 1,700 MOSFETs, 1,400
of them in 78 boot gates). ngspice sets the transient tolerance trtol to 1 whenever XSPICE
bridges are present; its option xtrtol sets it back.

Routes tried, at typical on the same machine and load:

* Each hold array as one MIM instance with m = 48 and mult = 48: 29.3 minutes, error
  0.917 LSB against 0.915 with separate units. It saves nothing measurable, because the
  MIM units are cheap next to the MOSFETs, but it is kept.
* `.option bypass=1` with a 1 ns largest step: 21.6 minutes, but the error moved from 0.92
  to 1.84 LSB and the gain from 1.028 to 1.003 (noted separately).
* The 1 ns largest step alone: 1.51 us of 2.08 us after 20 minutes, so no real saving.
* Gear integration: 183 s of analysis on the 300 ns run against 154 s with trapezoidal.

Routes tried on the circuit with the CDAC's pulse filters and the extracted comparator, at
typical, each a whole beamform run (`signoff sim signoff/mitral_beam.toml beamform --corner
typical --samples 0` on a copy of the project with the option in the deck; CPU time of the
whole command; schematic blocks, extracted comparator):

* No option: 30.6 minutes with eight to ten runs sharing the eight cores, error 0.740 LSB,
  gain 1.0164.
* abstol = 1e-10, chgtol = 1e-13, vntol = 1e-5: 17.6 minutes, but 0.982 LSB and gain 1.0102.
* The same and reltol = 2e-3: 16.1 minutes, 1.285 LSB.
* `.option bypass=1` alone: 24.7 minutes with two runs on the machine, 0.891 LSB, gain 0.9956.
* xtrtol = 2: 25.4 minutes with two runs on the machine, 0.849 LSB.

Every option that saved time moved the error by 0.1 to 0.5 LSB, against the 0.05 LSB
allowed, so none is kept, and the figures say that a looser time step moves the result
more than the runs' own spread. The CPU time of one run also depends on how many others
share the machine (30.6 minutes among ten, about 25 among two). Not fixed: a shorter run
needs fewer devices, for example one control chain shared by the two switches of a pair,
which changes mb_boot_gate's ports, the CDAC and every bench that measured them.
