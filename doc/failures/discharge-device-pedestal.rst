A minimum discharge device set the track pedestal
=================================================

Over eight mismatch samples at typical the hold node of a cell held a differential
offset of 0.77 element LSB sigma after the track switch opened, and the charge that the
cell put on its summing node 1.41 element LSB sigma (32 cells, `signoff sim
signoff/mitral_beam.toml cell_charge --corner typical --samples 8`, schematic). The
cell_sensitivity bench shifted the threshold of each device of the positive track switch
by 20 mV in turn. The gate discharge device xdis moved the held charge by -17.3 element
LSB per volt, and at 0.42 x 0.15 um its threshold sigma in the PDK is 55 mV (3.36 mV um
over the root of the area, times a geometry factor of 4.1 for a minimum nfet), so it
alone gave 0.96 element LSB sigma a side. xdis sets how fast the gate falls, and so how
the channel charge of the opening switch splits between the 2 kOhm source and the hold
node. The next devices were xin (0.30) and xbot (0.24).

xdis is now 1.5 x 0.5 um (5 mV sigma). The hold-node offset fell to 0.30 element LSB sigma
in the same bench (32 cells). Its larger gate-to-drain capacitance pulls the gate below
vss as it turns off, which raised the largest gate-to-channel voltage of the boot gates in
the core (Switches, delay bank and summing-node reset, section Gate stress).
