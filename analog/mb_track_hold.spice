.subckt mb_track_hold inp inn sump sumn trk rd vdd vss dummies=132

* control inverters
xtrkinvn trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load
xtrkinvp trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced against the nfet
xtrkbufn trkon trkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two switch inputs
xtrkbufp trkon trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04 $ drives two switch inputs
xrdinvn rdb rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load
xrdinvp rdb rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced against the nfet
xrdbufn rdon rdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two switch inputs
xrdbufp rdon rdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04 $ drives two switch inputs

* track and read switches, bootstrap side on the input and on the summing node
xtrackp inp holdp trkon vdd vss mb_boot_gate $ 0.45 ns tracking target with the 2 kOhm source
xtrackn inn holdn trkon vdd vss mb_boot_gate $ mirror of xtrackp
xreadp sump holdp rdon vdd vss mb_boot_gate wn=1.68 wp=1.68 wb=0.42 cb=3 lb=1 $ settles 127 fF onto the node within 3 ns, long xin keeps its draw from the node small
xreadn sumn holdn rdon vdd vss mb_boot_gate wn=1.68 wp=1.68 wb=0.42 cb=3 lb=1 $ mirror of xreadp

* Dummy junctions, so that the hold node carries the same junction per unit of C_h as a
* CDAC plate. That plate's unit slice is three minimum nfet and three minimum pfet drains
* (1.67 fF at typical), and 48 units of it less the switches' own 9.4 fF is about 127
* drains of each kind; 132 put the code step 0.3 to 2.8 % under 6.25 mV at the corners, so
* that full scale still reaches both ends of the code. Each dummy has its drain and
* source on the hold node and its gate off, so it adds two of the slice's junctions and
* passes no channel current; with the source on a rail it leaked enough at fast_hot to
* move the code step. A zero count leaves a device of no size, because ngspice refuses m=0.
xdummynp holdp vss holdp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(dummies/2,1e-6)} $ two drains each
xdummynn holdn vss holdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(dummies/2,1e-6)} $ two drains each
xdummypp holdp vdd holdp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(dummies/2,1e-6)} $ two drains each
xdummypn holdn vdd holdn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(dummies/2,1e-6)} $ two drains each

* Hold capacitors, 48 units a side as one instance each. m copies the unit 48 times and
* mult divides its mismatch by sqrt(48), so the array draws its own mismatch in one.
xunitsp holdp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48
xunitsn holdn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48

* estimated wire loads
cwholdp holdp vss 3f $ estimated wire load of the unit array and the switches
cwholdn holdn vss 3f $ estimated wire load of the unit array and the switches
.ends
