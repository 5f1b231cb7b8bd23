mb_comparator input offset from a slow differential ramp

* the bottom of the summing node's planned common mode at the decisions, 0.75 V to 1.0 V
* (beamform measures 0.77 to 0.85 V); its rows at 1.0 V set common_mode
.param common_mode=0.75 test_offset_mv=0
* the coarse ramp spans 12 times the drawn comparator's offset sigma each way
.param coarse_start_mv=-24 coarse_step_mv=1 coarse_count=49
.param ramp_start_mv={coarse_start_mv} ramp_step_mv={coarse_step_mv} ramp_count={coarse_count}
.param ramp_end_ns={10*ramp_count+20}
.param start_mv={ramp_start_mv-1.5*ramp_step_mv} end_mv={ramp_start_mv+ramp_step_mv*(ramp_end_ns-15)/10}

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and enable through 50 Ohm
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 11n 0 11.1n {vdd})
renable enable_source en 50

* summing-node source, a differential ramp rising by ramp_step_mv a cycle
vinp inp_source 0 pwl(0 {common_mode+0.5e-3*start_mv} {ramp_end_ns*1n} {common_mode+0.5e-3*end_mv})
vinn inn_source 0 pwl(0 {common_mode-0.5e-3*start_mv} {ramp_end_ns*1n} {common_mode-0.5e-3*end_mv})
rinp inp_source inp 300
rinn inn_source inn 300
csump inp vss 1p
csumn inn vss 1p

* known offset for the bench's own tests, off by default
vtest inp comparator_inp {test_offset_mv*1e-3}
xdut comparator_inp inn clk en outp outn vdd vss mb_comparator

* next stage
cloadp outp vss 10f
cloadn outn vss 10f

* a 100 ps step is only accurate to 0.1 mV with a tight truncation-error bound
.option trtol=1

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(outp)

* coarse pass, then a fine pass around its threshold
let pass = 0
while pass < 2
  if pass = 0
    let count = 49
  else
    let fine_start = $threshold - 2
    alterparam ramp_start_mv = $&fine_start
    alterparam ramp_step_mv = 0.1
    alterparam ramp_count = 41
    reset
    let count = 41
  end
  unset threshold
  let stop = (10*count + 20)*1e-9
  tran 100p $&stop
  meas tran supply find v(vdd) at=1n > /dev/null
  let input_diff = v(inp) - v(inn)

  * decision k is made at the falling edge 5 + 10 k ns and read 4.5 ns later
  let first_one = 0
  let last_zero = 0
  let k = 1
  while k <= count
    let edge_time = (5 + 10*k)*1e-9
    let read_time = edge_time + 4.5e-9
    meas tran input_at_edge find input_diff at=$&edge_time > /dev/null
    meas tran output_level find v(outp) at=$&read_time > /dev/null
    if output_level > supply/2
      if first_one = 0
        let first_one = k
        let input_first_one = input_at_edge
      end
    else
      let last_zero = k
      let input_last_zero = input_at_edge
    end
    let k = k + 1
  end

  * the mean of the first one and the last zero stays inside the band where the decisions
  * change, even where they change more than once
  if first_one > 1
    if last_zero > 0
      if last_zero < count
        let threshold_mv = 500*(input_first_one + input_last_zero)
        set threshold = "$&threshold_mv"
      end
    end
  end
  if $?threshold = 0
    echo no decision change inside the ramp of pass $&pass
    break
  end
  let pass = pass + 1
end

if $?threshold
  let offset_mv = $threshold
else
  let offset_mv = threshold_not_found
end
print offset_mv
.endc
.end
