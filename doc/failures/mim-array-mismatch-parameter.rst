One MIM instance with mf drew a single unit's mismatch
======================================================

Each CDAC plate's units were first drawn as one sky130_fd_pr__cap_mim_m3_1 instance with m
and mf at the unit count. An AC measurement of 100 arrays each way at typical with mismatch
(an exploratory deck of bare capacitors, schematic) gave a sigma of 0.42 % for one instance of
m = 64 and mf = 64, against 0.055 % for 64 separate units, and 0.42 % for a single unit
whatever its mf. The models that signoff loads (the PDK's combined model set) scale the MIM's
mismatch by 1 / sqrt(w l mult) and have no mf parameter, which ngspice then ignores without
a message, so the array drew the mismatch of one unit, eight times too much for bit 6. With
m and mult both at the unit count the same measurement gave 0.053 % for 64 units and 0.17 %
for 8 (0.13 % for 8 separate units), and every plate array in mb_cdac is written so.
