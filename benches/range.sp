range: every element at its common mode, then at +-100 % and +-90 % of full scale
.include $ROOT/analog/mb_delay_bank.spice
.include $ROOT/analog/mb_core.spice

* With this reset, conversion m samples at about 45 ns + m * 100 ns, and each level is held
* from 70 ns before its sample instant until 30 ns after it. Conversions 0 to 3 see every
* input at its common mode, 4 and 5 see +100 % and -100 %, 6 and 7 see +90 % and half a
* code step above it, 8 and 9 the same at -90 %.
.param tstop=1070n
.param full=0.4
.param half_code=1.5625m

vdd vdd 0 {vdd}

vlevel level 0 pwl(0 0 375n 0 376n {full} 475n {full} 476n {-full} 575n {-full} 576n {0.9*full}
+ 675n {0.9*full} 676n {0.9*full+half_code} 775n {0.9*full+half_code} 776n {-0.9*full}
+ 875n {-0.9*full} 876n {-0.9*full+half_code})
vcm cm 0 0.9
ep0 sp0 cm level 0 1
en0 sn0 cm level 0 -1
ep1 sp1 cm level 0 1
en1 sn1 cm level 0 -1
ep2 sp2 cm level 0 1
en2 sn2 cm level 0 -1
rp0 sp0 inp0 2k
rn0 sn0 inn0 2k
rp1 sp1 inp1 2k
rn1 sn1 inn1 2k
rp2 sp2 inp2 2k
rn2 sn2 inn2 2k

* reference and clock through 50 ohm
vrefp refp_src 0 1.35
vrefn refn_src 0 0.45
rrefp refp_src vrefp 50
rrefn refn_src vrefn 50
vcm_pin cm_src 0 0.9
rcm cm_src vcm 50
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50

* reset and delay pins, every delay 0
vrst rst_pin 0 pwl(0 0 22n 0 22.1n {vdd})
vd01 d01 0 0
vd00 d00 0 0
vd11 d11 0 0
vd10 d10 0 0
vd21 d21 0 0
vd20 d20 0 0

* conversion control, cosimulated
aclkin [clk rst_pin d01 d00 d11 d10 d21 d20 cmp] [dclk drst dd01 dd00 dd11 dd10 dd21 dd20 dcmp] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acontrol [dclk drst dd01 dd00 dd11 dd10 dd21 dd20 dcmp]
+ [dtrk0 dtrk1 dtrk2 dtrk3 dtrk4 dtrk5 dtrk6 dtrk7 dtrk8 dtrk9 dtrk10 dtrk11
+  drd0 drd1 drd2 drd3 drd4 drd5 drd6 drd7 drd8 drd9 drd10 drd11
+  dsum_rst ddac_pre dpar6 dpar5 dpar4 dpar3 dpar2 dpar1 dpar0
+  danti6 danti5 danti4 danti3 danti2 danti1 danti0 dcmp_en
+  dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid] null control
* the routed logic's clock-to-output at the slow Liberty with its derate, at every corner
* ngspice lower-cases the path in sim_args, so the .control block links the logic into the
* run folder and the model names it there
.model control d_cosim simulation="ivlng" sim_args=["mb_sar_cosim.vvp"] delay=2.7n
atoanalog [dtrk0 dtrk1 dtrk2 dtrk3 dtrk4 dtrk5 dtrk6 dtrk7 dtrk8 dtrk9 dtrk10 dtrk11
+  drd0 drd1 drd2 drd3 drd4 drd5 drd6 drd7 drd8 drd9 drd10 drd11
+  dsum_rst ddac_pre dpar6 dpar5 dpar4 dpar3 dpar2 dpar1 dpar0
+  danti6 danti5 danti4 danti3 danti2 danti1 danti0 dcmp_en
+  dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid]
+ [trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11
+  rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11
+  sum_rst dac_pre par6 par5 par4 par3 par2 par1 par0
+  anti6 anti5 anti4 anti3 anti2 anti1 anti0 cmp_en
+  code7 code6 code5 code4 code3 code2 code1 code0 valid] toanalog
* An unknown logic output is driven low. At the default of half the supply every control line
* sat at mid-rail through the operating point, and with every input at its common mode the
* core's operating point failed.
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

xcore inp0 inn0 inp1 inn1 inp2 inn2 vrefp vrefn vcm clk
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11
+ sum_rst dac_pre par6 par5 par4 par3 par2 par1 par0 anti6 anti5 anti4 anti3 anti2 anti1 anti0
+ cmp_en cmp vdd 0 mb_core

.tran 200p {tstop}

.control
set num_threads=1
shell ln -sf $ROOT/build/cosim/mb_sar_cosim.vvp mb_sar_cosim.vvp
save v(vdd) v(level) v(sum_rst) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
save v(code1) v(code0) v(xcore.sump) v(xcore.sumn) v(xcore.clk_late)
run

let half = v(vdd)[0] / 2
let period_start = vector(11)
let period = 1
while period < 11
  meas tran start_time when v(sum_rst)=$&half fall=$&period > /dev/null
  let period_start[period] = start_time
  let period = period + 1
end

* codes of conversions 1 to 9, read in the period after each; conversion 0 reads a cell
* that was never tracked
let codes = vector(10)
let invalid = 0
let conversion = 1
while conversion < 10
  let read_time = period_start[conversion + 1] + 20n
  meas tran valid_level find v(valid) at=$&read_time > /dev/null
  if conversion >= 4
    if valid_level < half
      let invalid = invalid + 1
    end
  end
  let code = 0
  let weight = 128
  let bit = 7
  while bit >= 0
    meas tran bit_level find v(code$&bit) at=$&read_time > /dev/null
    if bit_level > half
      let code = code + weight
    end
    let weight = weight / 2
    let bit = bit - 1
  end
  let codes[conversion] = code
  let conversion = conversion + 1
end

let full_high = codes[4]
let full_low = codes[5]
let reached = 0
if full_high = 255
  if full_low = 0
    let reached = 1
  end
end
let pinned = 0
let conversion = 6
while conversion < 10
  if codes[conversion] = 255
    let pinned = pinned + 1
  end
  if codes[conversion] = 0
    let pinned = pinned + 1
  end
  let conversion = conversion + 1
end
echo "invalid_conversions = $&invalid"
if invalid = 0
  echo "code_full_high = $&full_high"
  echo "code_full_low = $&full_low"
  echo "full_scale_reached = $&reached"
  echo "pinned_at_90 = $&pinned"

  echo "quiet_points 3"
  let conversion = 1
  while conversion < 4
    let code = codes[conversion]
    echo "quiet_code $&code"
    let conversion = conversion + 1
  end

  * Each level is the element's differential input in mV at the sample instant. The node is
  * read 2.5 ns after c8 rise, before bit 0's enable arrives through the logic's 2.7 ns delay,
  * and 0.1 ns before the comparator's delayed clock falls after c8 fall, where the last
  * decision is taken. benches/range_codes.tcl fits the step.
  echo "step_points 4"
  let node = v(xcore.sump) - v(xcore.sumn)
  let conversion = 6
  while conversion < 10
    let code = codes[conversion]
    let clock_rise = floor(period_start[conversion] / 10n) * 10n
    let sample_time = clock_rise + 5n
    let before_time = clock_rise + 82.5n
    let fall_time = clock_rise + 84.9n
    let decision_edge = 0
    meas tran decision_edge when v(xcore.clk_late)=$&half fall=1 td=$&fall_time > /dev/null
    let decision_time = decision_edge - 0.1n
    meas tran sampled find v(level) at=$&sample_time > /dev/null
    meas tran before find node at=$&before_time > /dev/null
    meas tran decision find node at=$&decision_time > /dev/null
    let level_mv = 2000 * sampled
    if decision_edge > fall_time
      echo "step_point $&level_mv $&code $&before $&decision"
    else
      echo "step_point $&level_mv $&code no_decision_edge"
    end
    let conversion = conversion + 1
  end
end
.endc
.end
