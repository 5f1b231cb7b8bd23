Offset of the first drawn comparator
====================================

On its first extraction the comparator decided the same way at +1 mV and -1 mV, and
``signoff sim signoff/mitral_beam.toml comparator_offset --corner typical --samples 0``
gave a threshold of +2.4 mV (+1.95 mV at slow_cold), against 0.015 mV on the schematic.
The extraction showed 0.19 fF more from eval to dm than to dp and 0.21 fF more from eval
to xm than to xp. A single tail trunk at x = +0.7 um shielded the eval trunk from the dp
straps, and in the latch channel the eval track ran next to the xm cross link but not the
xp one.

With two tail trunks at x = -0.7 um and +0.7 um and eval moved to the middle level of the
channel, the bench gave +0.42 mV. An exploratory copy of the bench with a third pass of
0.01 mV steps gave +0.36 mV, and runs of that copy with the extracted capacitances made
equal in mirrored pairs, one group at a time, traced it to the latch nodes: making eval-xm
(0.645 fF) and eval-xp (0.604 fF) equal alone moved it to +0.06 mV. Eval's met2 riser into
the channel crossed the xm link only. It now reaches as far past the xp link as it starts
below the xm link, and the vdd feed of the outp NAND mirrors the eni trunk. The exploratory
copy then gives -0.04 mV, and the bench -0.085 mV at typical, slow_cold and fast_hot,
which is within its 0.1 mV step.
