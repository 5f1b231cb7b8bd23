Placing generated pfets
=======================

The layout script first placed each generated device by the centre of its bounding box,
taking that as the cell's origin. For a pfet with gate contacts on one side the nwell
reaches 0.31 um past the diffusion on the far side and more on the contact side, so the
origin lies 0.085 um off the box centre and every pfet landed that far from its planned
row. Reading the placed cells' origins and boxes back from the GDS showed the offset. The
script now
places a one-sided device from the edge of its bounding box on the side without contacts:
0.13 um beyond the diffusion for an nfet (the poly end cap) and 0.31 um for a pfet.
