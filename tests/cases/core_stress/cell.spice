* two-device stand-in for the switch, enough to exercise the measurement
.subckt mb_boot_gate a b on vdd vss wn=4
xmn a gate b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad=1 as=1 pd=1 ps=1
xmp a on b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1 as=1 pd=1 ps=1 $ comment
cload gate vss 1f
.ends
