cell offset and gain, one cell on each summing node, three levels in successive periods

vsupply vdd 0 {vdd}

* Periods start at 30, 130, 230 and 330 ns (c0 rise). Each is reset from c9 rise to c0
* rise, tracks from c9 fall to c0 fall and reads from c1 rise to c9 rise, as in the core
* at delay 0.
vrst rstsource 0 pulse(0 {vdd} 20n 100p 100p 9.9n 100n)
rrst rstsource rst 50
vtrk trksource 0 pulse(0 {vdd} 25n 100p 100p 9.9n 100n)
rtrk trksource trk 50
vrd rdsource 0 pulse(0 {vdd} 40n 100p 100p 79.9n 100n)
rrd rdsource rd 50

* common level of the summing nodes
vcmsource cmsource 0 0.9
rcm cmsource vcm 50
vbias cm 0 0.9

* element input: -0.3, 0, +0.3 and 0 V differential, each level from mid-read of the
* period before
vsp sp 0 pwl(0 0.75 90n 0.75 91n 0.9 190n 0.9 191n 1.05 290n 1.05 291n 0.9)
vsn sn 0 pwl(0 1.05 90n 1.05 91n 0.9 190n 0.9 191n 0.75 290n 0.75 291n 0.9)

* Calibration charge, 1 uA over 10 ns plus half of each 1 ns edge, is 11 fC. It goes into
* each positive summing node and the reference array and comes out of each negative node,
* late in the last read.
vcal calsource 0 pulse(0 1 380n 1n 1n 10n 1u)

* cell 0 on its own node: reset to vcm, wire and next-stage load of 0.5 pF a side
rinp0 sp inp0 2k
rinn0 sn inn0 2k
xcell0 inp0 inn0 sump0 sumn0 trk rd vdd 0 mb_track_hold
xreset0 sump0 sumn0 vcm rst vdd 0 mb_sum_reset
cloadp0 sump0 0 0.5p
cloadn0 sumn0 0 0.5p
gcalp0 0 sump0 calsource 0 1u
gcaln0 sumn0 0 calsource 0 1u

* cell 1 on its own node: reset to vcm, wire and next-stage load of 0.5 pF a side
rinp1 sp inp1 2k
rinn1 sn inn1 2k
xcell1 inp1 inn1 sump1 sumn1 trk rd vdd 0 mb_track_hold
xreset1 sump1 sumn1 vcm rst vdd 0 mb_sum_reset
cloadp1 sump1 0 0.5p
cloadn1 sumn1 0 0.5p
gcalp1 0 sump1 calsource 0 1u
gcaln1 sumn1 0 calsource 0 1u

* cell 2 on its own node: reset to vcm, wire and next-stage load of 0.5 pF a side
rinp2 sp inp2 2k
rinn2 sn inn2 2k
xcell2 inp2 inn2 sump2 sumn2 trk rd vdd 0 mb_track_hold
xreset2 sump2 sumn2 vcm rst vdd 0 mb_sum_reset
cloadp2 sump2 0 0.5p
cloadn2 sumn2 0 0.5p
gcalp2 0 sump2 calsource 0 1u
gcaln2 sumn2 0 calsource 0 1u

* cell 3 on its own node: reset to vcm, wire and next-stage load of 0.5 pF a side
rinp3 sp inp3 2k
rinn3 sn inn3 2k
xcell3 inp3 inn3 sump3 sumn3 trk rd vdd 0 mb_track_hold
xreset3 sump3 sumn3 vcm rst vdd 0 mb_sum_reset
cloadp3 sump3 0 0.5p
cloadn3 sumn3 0 0.5p
gcalp3 0 sump3 calsource 0 1u
gcaln3 sumn3 0 calsource 0 1u

* reference array of 48 units for C_h
xreference reference 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48
rbiasreference cm reference 1g
gcalreference 0 reference calsource 0 1u

* The summing nodes float until the first reset, so the operating point starts them at
* the common level; without it gmin stepping failed in one mismatch sample.
.ic v(sump0)=0.9 v(sumn0)=0.9 v(sump1)=0.9 v(sumn1)=0.9 v(sump2)=0.9 v(sumn2)=0.9 v(sump3)=0.9 v(sumn3)=0.9

.tran 20p 425n

.control
set num_threads=1
set filetype=binary
save v(sp) v(sn) v(reference) v(xcell0.holdp) v(xcell0.holdn) v(sump0) v(sumn0) v(xcell1.holdp) v(xcell1.holdn) v(sump1) v(sumn1) v(xcell2.holdp) v(xcell2.holdn) v(sump2) v(sumn2) v(xcell3.holdp) v(xcell3.holdn) v(sump3) v(sumn3)
run
write cell_charge.raw
.endc

.end
