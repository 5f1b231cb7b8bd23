.subckt mb_boot_gate a b on vdd vss wn=4 wp=4 wb=0.84 cb=6 lb=0.15

* control inverters
xinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load
xinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pfet gate and the discharge
xbufn onx onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load, minimum
xbufp onx onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced against the nfet

* The bottom plate is held at vss until the gate has taken its charge from the top plate.
* Released with the gate, it was pulled 0.3 V below vss and overstressed xstart and xpgup.
xholdn hold onx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, slow release
xholdp hold onx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, xbot acts first at turn-off

* transmission gate
xmn a gate b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the instance
xmp a onb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ set by the instance

* bootstrap capacitor, precharged to vdd while off
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xbot bottom onb vss vss sky130_fd_pr__nfet_01v8 w={wb} l=0.15 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58} $ discharges the bottom plate in the off phase
xhold bottom hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, carries the gate charge without a dip
xchg vdd gate top top sky130_fd_pr__pfet_01v8 w={wb} l=0.15 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58} $ recharges cb within one off phase

* top plate onto the gate
xtop gate pgate top top sky130_fd_pr__pfet_01v8 w={wb} l=0.15 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58} $ gate rise within 0.3 ns
xpgup pgate onx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds pgate high
xstart pgate onx bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the top plate switch
xfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps pgate on the bottom plate

* bottom plate onto terminal a
* While xhold still holds the bottom plate, xin already conducts and draws current from
* terminal a. A switch whose terminal a floats sets lb long to keep that charge small.
xin bottom gate a vss sky130_fd_pr__nfet_01v8 w={wb} l={lb} ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58} $ bottom plate follows a within 0.2 ns at the default length

* gate discharge, cascoded
xcas gate vdd mid vss sky130_fd_pr__nfet_01v8 w={wb} l=0.15 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58} $ keeps xdis within vdd
xdis mid onb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the gate's fall and so the split of the turn-off charge: 5 mV threshold sigma, a minimum device has 55 mV

* estimated wire loads
cwell top vss 2f $ estimated n-well of xchg and xtop, follows the top plate
cwgate gate vss 0.5f $ estimated wire load
cwbottom bottom vss 2f $ estimated bottom plate and wire load
.ends
