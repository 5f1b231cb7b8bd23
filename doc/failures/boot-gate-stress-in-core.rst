Boot gates in the core see more than vdd at turn-on
===================================================

beamform now measures the largest gate-to-channel voltage of one boot gate of each kind in
the core. With the present circuit it is 2.17 V at typical (1.21 vdd) and 2.01 V at
slow_cold (1.24 vdd), on xtop at turn-on, against 2.08 V and 1.78 V on the boot_gate_ron
bench (`signoff sim signoff/mitral_beam.toml beamform --corner C --samples 0` and
`boot_gate_ron --corner C`, schematic). The first circuit gave 1.95 V at typical on the
bench, and the design review of the first circuit found the core no worse at fast_hot
there.

Two things add up. onx's rising edge lifts pgate over vdd through xstart and xpgup while the
gate is still at vss, and the discharge device, now 1.5 x 0.5 um for matching, pulls the gate
0.22 V below vss as it turns off. In the core the control lines come from each cell's own
buffer with faster edges than the bench's 50 Ohm source. Three capacitor placements on
pgate, hold and the discharge node were tried and are recorded in the block description;
none reached vdd, and all of them raised the cell offset. Not fixed: the row
boot_gate_stress stands in signoff/pending.
