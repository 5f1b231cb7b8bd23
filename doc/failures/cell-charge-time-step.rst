A 200 ps time step misreads the cell offsets
============================================

cell_charge runs with a 20 ps largest step, which costs about 3.5 minutes a sample. With
200 ps, as beamform uses, the same eight mismatch samples at typical gave a cell offset
sigma of 0.88 element LSB and a gain spread of 0.36 % against 0.55 LSB and 0.08 % at 20 ps
(`signoff sim signoff/mitral_beam.toml cell_charge --corner typical`, schematic, both on the
circuit with the widened reset gates). The bench reads charges of a few femtocoulombs just
after each switch edge, and at the longer step the integration error is of that size. The
bench keeps 20 ps.
