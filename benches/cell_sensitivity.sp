cell and cdac switch offset sensitivity, one threshold shift at a time

vsupply vdd 0 {vdd}

* one period of the core at delay 0 with c0 rise at 30 ns: reset, track at 0 V, cdac
* precharge, read from c1 rise and bit 6 connected in parallel from c2 rise
vrst rstsource 0 pulse(0 {vdd} 20n 100p 100p 9.9n 1u)
rrst rstsource rst 50
vtrk trksource 0 pulse(0 {vdd} 25n 100p 100p 9.9n 1u)
rtrk trksource trk 50
vpre presource 0 pulse(0 {vdd} 25n 100p 100p 19.9n 1u)
rpre presource pre 50
vrd rdsource 0 pulse(0 {vdd} 40n 100p 100p 79.9n 1u)
rrd rdsource rd 50
vpar parsource 0 pulse(0 {vdd} 50n 100p 100p 69.9n 1u)
rpar parsource par6 50
vidle idle 0 0

* references and node common level through 50 ohm
vrefpsource refpsource 0 1.35
rrefp refpsource vrefp 50
vrefnsource refnsource 0 0.45
rrefn refnsource vrefn 50
vcmsource cmsource 0 0.9
rcm cmsource vcm 50
vbias cm 0 0.9

* element input at 0 V differential through 2 kOhm
vsp sp 0 0.9
vsn sn 0 0.9
rinp sp inp 2k
rinn sn inn 2k

* one cell, the reset and the cdac on one node, with 0.4 pF a side for the other two cells
xcell inp inn sump sumn trk rd vdd 0 mb_track_hold
xreset sump sumn vcm rst vdd 0 mb_sum_reset
xdac sump sumn vrefp vrefn pre par6 idle idle idle idle idle idle
+ idle idle idle idle idle idle idle vdd 0 mb_cdac
cloadp sump 0 0.4p
cloadn sumn 0 0.4p

* calibration charge of 11 fC into sump and out of sumn, and into a 48-unit reference
vcal calsource 0 pulse(0 1 80n 1n 1n 10n 1u)
gcalp 0 sump calsource 0 1u
gcaln sumn 0 calsource 0 1u
xreference reference 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48
rbiasreference cm reference 1g
gcalreference 0 reference calsource 0 1u

* the node floats until the first reset, so the operating point starts it at the common level
.ic v(sump)=0.9 v(sumn)=0.9

.tran 20p 116n

.control
set num_threads=1
save v(sump) v(sumn) v(reference)
set shift = 0.02
echo "device type w l lsb_per_volt" > sensitivity.txt

* held charge of the node at 75 ns in element lsb, from the calibration step. A device
* path is reached through a variable, because ngspice does not read a dotted path with a
* substitution inside it, and values are kept in variables, because each run starts a new
* plot.
run
let vd = v(sump) - v(sumn)
meas tran start find vd at=39.5n > /dev/null
meas tran held find vd at=75n > /dev/null
meas tran calibrated avg vd from=100n to=115n > /dev/null
meas tran reference_before avg v(reference) from=65n to=75n > /dev/null
meas tran reference_after avg v(reference) from=100n to=115n > /dev/null
let side = 2 * 11e-15 / (calibrated - held)
let hold = 11e-15 / (reference_after - reference_before)
let nominal = side * (held - start) / (hold * 6.25e-3)
echo "node_charge_lsb = $&nominal"

* track switch, nfets
foreach device xcell.xtrackp.xinvn xcell.xtrackp.xbufn xcell.xtrackp.xholdn xcell.xtrackp.xmn xcell.xtrackp.xbot xcell.xtrackp.xhold xcell.xtrackp.xstart xcell.xtrackp.xfollow xcell.xtrackp.xin xcell.xtrackp.xcas xcell.xtrackp.xdis
  set threshold_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[delvto]"
  set width_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[w]"
  set length_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[l]"
  let original = $threshold_path
  set original_value = "$&original"
  alter $threshold_path = $original_value + $shift
  run
  let vd = v(sump) - v(sumn)
  meas tran start find vd at=39.5n > /dev/null
  meas tran held find vd at=75n > /dev/null
  let moved = (tran1.side * (held - start) / (tran1.hold * 6.25e-3) - tran1.nominal) / $shift
  let device_width = $width_path
  let device_length = $length_path
  echo "{$device} nfet $&device_width $&device_length $&moved" >> sensitivity.txt
  alter $threshold_path = $original_value
end

* track switch, pfets
foreach device xcell.xtrackp.xinvp xcell.xtrackp.xbufp xcell.xtrackp.xholdp xcell.xtrackp.xmp xcell.xtrackp.xchg xcell.xtrackp.xtop xcell.xtrackp.xpgup
  set threshold_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[delvto]"
  set width_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[w]"
  set length_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[l]"
  let original = $threshold_path
  set original_value = "$&original"
  alter $threshold_path = $original_value + $shift
  run
  let vd = v(sump) - v(sumn)
  meas tran start find vd at=39.5n > /dev/null
  meas tran held find vd at=75n > /dev/null
  let moved = (tran1.side * (held - start) / (tran1.hold * 6.25e-3) - tran1.nominal) / $shift
  let device_width = $width_path
  let device_length = $length_path
  echo "{$device} pfet $&device_width $&device_length $&moved" >> sensitivity.txt
  alter $threshold_path = $original_value
end

* read switch, nfets
foreach device xcell.xreadp.xinvn xcell.xreadp.xbufn xcell.xreadp.xholdn xcell.xreadp.xmn xcell.xreadp.xbot xcell.xreadp.xhold xcell.xreadp.xstart xcell.xreadp.xfollow xcell.xreadp.xin xcell.xreadp.xcas xcell.xreadp.xdis
  set threshold_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[delvto]"
  set width_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[w]"
  set length_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[l]"
  let original = $threshold_path
  set original_value = "$&original"
  alter $threshold_path = $original_value + $shift
  run
  let vd = v(sump) - v(sumn)
  meas tran start find vd at=39.5n > /dev/null
  meas tran held find vd at=75n > /dev/null
  let moved = (tran1.side * (held - start) / (tran1.hold * 6.25e-3) - tran1.nominal) / $shift
  let device_width = $width_path
  let device_length = $length_path
  echo "{$device} nfet $&device_width $&device_length $&moved" >> sensitivity.txt
  alter $threshold_path = $original_value
end

* read switch, pfets
foreach device xcell.xreadp.xinvp xcell.xreadp.xbufp xcell.xreadp.xholdp xcell.xreadp.xmp xcell.xreadp.xchg xcell.xreadp.xtop xcell.xreadp.xpgup
  set threshold_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[delvto]"
  set width_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[w]"
  set length_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[l]"
  let original = $threshold_path
  set original_value = "$&original"
  alter $threshold_path = $original_value + $shift
  run
  let vd = v(sump) - v(sumn)
  meas tran start find vd at=39.5n > /dev/null
  meas tran held find vd at=75n > /dev/null
  let moved = (tran1.side * (held - start) / (tran1.hold * 6.25e-3) - tran1.nominal) / $shift
  let device_width = $width_path
  let device_length = $length_path
  echo "{$device} pfet $&device_width $&device_length $&moved" >> sensitivity.txt
  alter $threshold_path = $original_value
end

* cdac bit 6, nfets
foreach device xdac.xplate6p.xpar.xinvn xdac.xplate6p.xpar.xbufn xdac.xplate6p.xpar.xholdn xdac.xplate6p.xpar.xmn xdac.xplate6p.xpar.xbot xdac.xplate6p.xpar.xhold xdac.xplate6p.xpar.xstart xdac.xplate6p.xpar.xfollow xdac.xplate6p.xpar.xin xdac.xplate6p.xpar.xcas xdac.xplate6p.xpar.xdis
  set threshold_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[delvto]"
  set width_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[w]"
  set length_path = "@m.{$device}.msky130_fd_pr__nfet_01v8[l]"
  let original = $threshold_path
  set original_value = "$&original"
  alter $threshold_path = $original_value + $shift
  run
  let vd = v(sump) - v(sumn)
  meas tran start find vd at=39.5n > /dev/null
  meas tran held find vd at=75n > /dev/null
  let moved = (tran1.side * (held - start) / (tran1.hold * 6.25e-3) - tran1.nominal) / $shift
  let device_width = $width_path
  let device_length = $length_path
  echo "{$device} nfet $&device_width $&device_length $&moved" >> sensitivity.txt
  alter $threshold_path = $original_value
end

* cdac bit 6, pfets
foreach device xdac.xplate6p.xpar.xinvp xdac.xplate6p.xpar.xbufp xdac.xplate6p.xpar.xholdp xdac.xplate6p.xpar.xmp xdac.xplate6p.xpar.xchg xdac.xplate6p.xpar.xtop xdac.xplate6p.xpar.xpgup
  set threshold_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[delvto]"
  set width_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[w]"
  set length_path = "@m.{$device}.msky130_fd_pr__pfet_01v8[l]"
  let original = $threshold_path
  set original_value = "$&original"
  alter $threshold_path = $original_value + $shift
  run
  let vd = v(sump) - v(sumn)
  meas tran start find vd at=39.5n > /dev/null
  meas tran held find vd at=75n > /dev/null
  let moved = (tran1.side * (held - start) / (tran1.hold * 6.25e-3) - tran1.nominal) / $shift
  let device_width = $width_path
  let device_length = $length_path
  echo "{$device} pfet $&device_width $&device_length $&moved" >> sensitivity.txt
  alter $threshold_path = $original_value
end
.endc

.end
