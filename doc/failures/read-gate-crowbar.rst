The read switch took a mismatched charge from the summing node
==============================================================

With the read switches at the track switch's size, the charge that a cell put on its
summing node varied by 1.2 element LSB sigma more than its hold node did (cell_charge
over eight samples, schematic). At turn-on xin connects the bootstrap capacitor's bottom
plate to terminal a, the summing node, as soon as the gate rises, while xhold still holds
that plate at vss until the slow hold inverter releases it. For that overlap a current
flows from the floating node to vss. Its charge depends on the node voltage at that
moment and on the thresholds that set the overlap. An exploratory deck (one gate between
a 1 pF node and a 0.17 pF hold, each device shifted by 20 mV, `ngspice -b` at typical)
ranked xstart (0.72 element LSB sigma a side), xin (0.65), xholdn (0.50) and xtop (0.37).

The read switch is now wn = wp = 1.68 um, wb = 0.42 um and cb = 3, with its xin 1 um long
(boot gate parameter lb), which lowers the current that flows during the overlap. The cell
offset fell to 0.57 element LSB sigma, with 0.30 of it from the hold node, and the node
settles within 3 ns of rd (cell_charge over eight samples, 32 cells, schematic). Smaller
read switches without the long xin, and longer timing devices in every boot gate, gave
0.85 to 2.24 (Switches, delay bank and summing-node reset, section Cell offset under mismatch).
