End dummies tied to their own drain
===================================

The input rows were first drawn with each end dummy's outer strip on the drain beside it,
so that a dummy had drain and source on dm or dp and its gate on vss. netgen did not drop
these devices: ``signoff extract signoff/mb_comparator.toml mb_comparator`` counted 23
nfets in the layout against 21 in the schematic. With the dummies added to the schematic
the match passed, but Magic's netlist gave each such dummy the whole node's diffusion
again as its source area, so dm and dp carried 16.1 um2 of junction against 9.4 um2
drawn. The outer strips now go to the tail. Each dummy is then an off device from its
drain to the tail, listed as such in the schematic, dm and dp extract with 5.9 um2, and
the drains lose two strips of junction each.
