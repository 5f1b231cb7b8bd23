mb_comparator decision time at 1 mV overdrive

.param rise_overdrive_mv=1 fall_overdrive_mv=1
* the bottom of the summing node's planned common mode at the decisions, 0.75 V to 1.0 V
* (beamform measures 0.77 to 0.85 V); its rows at 1.0 V set common_mode
.param common_mode=0.75
.param rise_half={rise_overdrive_mv*0.5e-3} fall_half={fall_overdrive_mv*0.5e-3}

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and enable through 50 Ohm
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 11n 0 11.1n {vdd})
renable enable_source en 50

* summing-node source, sign swapped at every rising edge
vinp inp_source 0 pwl(0 {common_mode-fall_half} 10.5n {common_mode-fall_half} 10.6n {common_mode+rise_half} 20.5n {common_mode+rise_half} 20.6n {common_mode-fall_half}
+ 30.5n {common_mode-fall_half} 30.6n {common_mode+rise_half} 40.5n {common_mode+rise_half} 40.6n {common_mode-fall_half})
vinn inn_source 0 pwl(0 {common_mode+fall_half} 10.5n {common_mode+fall_half} 10.6n {common_mode-rise_half} 20.5n {common_mode-rise_half} 20.6n {common_mode+fall_half}
+ 30.5n {common_mode+fall_half} 30.6n {common_mode-rise_half} 40.5n {common_mode-rise_half} 40.6n {common_mode+fall_half})
rinp inp_source inp 300
rinn inn_source inn 300
csump inp vss 1p
csumn inn vss 1p

xdut inp inn clk en outp outn vdd vss mb_comparator

* next stage
cloadp outp vss 10f
cloadn outn vss 10f

.control
set num_threads=1
save v(vdd) v(clk) v(outp) i(vsupply)
tran 5p 50n

meas tran half_supply find v(vdd) at=1n > /dev/null
let threshold = half_supply/2

* decisions at 35 ns (outp rises) and 45 ns (outp falls)
meas tran clock_rise_decision when v(clk)=threshold fall=1 td=33n > /dev/null
meas tran output_rise when v(outp)=threshold rise=1 td=33n > /dev/null
meas tran clock_fall_decision when v(clk)=threshold fall=1 td=43n > /dev/null
meas tran output_fall when v(outp)=threshold fall=1 td=43n > /dev/null
let rise_delay = output_rise - clock_rise_decision
let fall_delay = output_fall - clock_fall_decision

let decision_ns = rise_delay*1e9
if fall_delay > rise_delay
  let decision_ns = fall_delay*1e9
end
print decision_ns

* supply current over three cycles of alternating decisions
meas tran supply_current avg i(vsupply) from=20n to=50n > /dev/null
let supply_ua = -supply_current*1e6
print supply_ua
.endc
.end
