Half widths in the layout script
================================

The first assembly of mb_comparator shorted vdd, vss, outp and outn together in metal.
``signoff extract signoff/mb_comparator.toml mb_comparator`` reported the ports shorted,
and a connectivity trace of the GDS found met1 joining the rails of band A and of band D.
The script halved integer widths (w=1, w=2) with Tcl's integer division, so ``$w / 2``
gave 0 or 1 and each gate line was drawn 0.5 um into the diffusion, across both strips of
its device. Every half width is now taken as ``$w / 2.0``, and the same extraction
matches the schematic.
