Boot gate turn-on charge set the CDAC's mismatch
================================================

Over eight fixed-seed mismatch samples at typical (``signoff sim signoff/mitral_beam.toml
cdac_step --corner typical`` and the same for cdac_weights, schematic), bit 6's par and anti
steps differed by -0.64 to 0.84 LSB (sigma 0.46), and the MSB margin fell to -0.13 LSB in
sample 2 (sigma 0.78), with bit 0 alone spreading by 0.60 LSB sigma. The CDAC before the
control filters gave the same step spread.

Removing the mismatch of one group of devices at a time in sample 7 (exploratory runs of that
sample's deck) traced the step difference to the small devices inside mb_boot_gate, chiefly
xstart, xtop, xholdn and xin. They set the moment at which the bootstrap capacitor's bottom
plate joins terminal a, and with it the charge that each gate takes from the summing node as
it turns on. The capacitors, the main switch devices and the precharge pairs play almost no
part.

Smaller bootstrap capacitors on bits 0 and 2 take less charge and kept the MSB margin above
zero in all eight samples (0.22 LSB in sample 2), but in the whole core at slow_cold, where
the node sits near 0.7 V, bit 0 then settled with a time constant of about 1.4 ns and was
still 0.15 to 0.2 code short at the last decision, so they were not kept. The step
difference is to first order an offset of half its value at every code, and its cause lies
in mb_boot_gate. Both rows stay unmet. The attempts are recorded in the CDAC description.
