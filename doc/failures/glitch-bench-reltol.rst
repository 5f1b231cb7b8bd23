Timestep noise swamped the filtered glitch
==========================================

The first cut of the wrong-way pulse testbench ran at reltol 1e-4 and moved each bit's right
edge by the pulse width. With the enable filters in mb_cdac it still reported moves of up to
0.11 LSB at typical (exploratory runs of the testbench's deck, schematic). A control run with
the right edge moved by 0.3 ns and no pulse at all moved the residue by up to 0.07 LSB a bit,
so most of the figure was timestep noise on the floating node. The same control at reltol 1e-5
moved it by under 0.005 LSB. The testbench now keeps every right edge at one time in all runs,
puts each pulse just before it, and runs at reltol 1e-5, where the filtered CDAC gives 0.005
LSB (``signoff sim signoff/mitral_beam.toml cdac_glitch --corner typical``, schematic).
