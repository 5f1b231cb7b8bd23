.subckt mb_sum_reset sump sumn vcm rst vdd vss

* input inverter and restoring stage
xinputn rst_bar rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the logic
xinputp rst_bar rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
xrestoren rst_on rst_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gate inputs only
xrestorep rst_on rst_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* Each side is set to vcm. Terminal a of both gates is on vcm, so their bootstrap charge
* comes from the reference pin and not from the floating node.
xsetp vcm sump rst_on vdd vss mb_boot_gate wn=1.68 wp=1.68 wb=0.42 cb=3 $ the read switch's size: cb=2 left 5 LSB of a 0.2 V start at slow_cold, this leaves 0.005
xsetn vcm sumn rst_on vdd vss mb_boot_gate wn=1.68 wp=1.68 wb=0.42 cb=3 $ mirror of xsetp
.ends
