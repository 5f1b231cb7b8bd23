beamform: three coherent 1 MHz elements, delays 2 1 0, 4 + 16 conversions
.include $ROOT/analog/mb_delay_bank.spice
.include $ROOT/analog/mb_core.spice

.param fin=1e6 amplitude={0.9*0.4} lag=100n phase0=20
.param tstop=2080n

vdd vdd 0 {vdd}

* Element k lags k sample periods, so its delay pin 2-k aligns it. Every input sits at
* 0.9 V before the time quiet; the default starts the sines at the operating point.
.param quiet=-1
bp0 sp0 0 v = 0.9 + (time >= {quiet}) * {amplitude} * sin(2 * pi * {fin} * time + {phase0} * pi / 180)
bn0 sn0 0 v = 0.9 - (time >= {quiet}) * {amplitude} * sin(2 * pi * {fin} * time + {phase0} * pi / 180)
bp1 sp1 0 v = 0.9 + (time >= {quiet}) * {amplitude} * sin(2 * pi * {fin} * (time - {lag}) + {phase0} * pi / 180)
bn1 sn1 0 v = 0.9 - (time >= {quiet}) * {amplitude} * sin(2 * pi * {fin} * (time - {lag}) + {phase0} * pi / 180)
bp2 sp2 0 v = 0.9 + (time >= {quiet}) * {amplitude} * sin(2 * pi * {fin} * (time - 2 * {lag}) + {phase0} * pi / 180)
bn2 sn2 0 v = 0.9 - (time >= {quiet}) * {amplitude} * sin(2 * pi * {fin} * (time - 2 * {lag}) + {phase0} * pi / 180)
rp0 sp0 inp0 2k
rn0 sn0 inn0 2k
rp1 sp1 inp1 2k
rn1 sn1 inn1 2k
rp2 sp2 inp2 2k
rn2 sn2 inn2 2k

* references, common level and clock through 50 ohm
vrefp refp_src 0 1.35
vrefn refn_src 0 0.45
vcm cm_src 0 0.9
rrefp refp_src vrefp 50
rrefn refn_src vrefn 50
rcm cm_src vcm 50
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50

* reset and delay pins: delay0 = 2, delay1 = 1, delay2 = 0
vrst rst_pin 0 pwl(0 0 22n 0 22.1n {vdd})
vd01 d01 0 {vdd}
vd00 d00 0 0
vd11 d11 0 0
vd10 d10 0 {vdd}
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
* An unknown logic level drives its line low. At the default of half the supply, every
* control sat at mid-rail at the operating point and the latches had no side to fall to.
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

xcore inp0 inn0 inp1 inn1 inp2 inn2 vrefp vrefn vcm clk
+ trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11
+ sum_rst dac_pre par6 par5 par4 par3 par2 par1 par0 anti6 anti5 anti4 anti3 anti2 anti1 anti0
+ cmp_en cmp vdd 0 mb_core

* the summing node floats until the first reset, so the operating point starts it at the common level
.ic v(xcore.sump)=0.9 v(xcore.sumn)=0.9

.tran 200p {tstop}

.control
set num_threads=1
shell ln -sf $ROOT/build/cosim/mb_sar_cosim.vvp mb_sar_cosim.vvp
save v(vdd) v(clk) v(cmp) v(sum_rst) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(trk0) v(trk1) v(trk2) v(trk3) v(trk4) v(trk5) v(trk6) v(trk7) v(trk8) v(trk9) v(trk10) v(trk11)
save v(sp0) v(sn0) v(sp1) v(sn1) v(sp2) v(sn2) i(vdd) i(vrefp) i(vrefn) i(vcm)
save v(xcore.sump) v(xcore.sumn)
* nodes of one boot gate of each kind, for the stress check after the run
save v(xcore.xbank0.xcell0.trkon) v(inp0) v(xcore.xbank0.xcell0.holdp) v(xcore.xbank0.xcell0.rdon) v(xcore.sump) v(xcore.xreset.rst_on) v(vcm) v(xcore.xdac.par6_on) v(xcore.xdac.plate6p) v(xcore.xdac.par5_on) v(xcore.xdac.plate5p) v(xcore.xdac.par4_on) v(xcore.xdac.plate4p) v(xcore.xdac.par3_on) v(xcore.xdac.plate3p) v(xcore.xdac.par2_on) v(xcore.xdac.plate2p) v(xcore.xdac.par1_on) v(xcore.xdac.plate1p) v(xcore.xdac.par0_on) v(xcore.xdac.plate0p)
save v(xcore.xbank0.xcell0.xtrackp.onb) v(xcore.xbank0.xcell0.xtrackp.onx) v(xcore.xbank0.xcell0.xtrackp.hold) v(xcore.xbank0.xcell0.xtrackp.gate) v(xcore.xbank0.xcell0.xtrackp.bottom) v(xcore.xbank0.xcell0.xtrackp.top) v(xcore.xbank0.xcell0.xtrackp.pgate) v(xcore.xbank0.xcell0.xtrackp.mid)
save v(xcore.xbank0.xcell0.xreadp.onb) v(xcore.xbank0.xcell0.xreadp.onx) v(xcore.xbank0.xcell0.xreadp.hold) v(xcore.xbank0.xcell0.xreadp.gate) v(xcore.xbank0.xcell0.xreadp.bottom) v(xcore.xbank0.xcell0.xreadp.top) v(xcore.xbank0.xcell0.xreadp.pgate) v(xcore.xbank0.xcell0.xreadp.mid)
save v(xcore.xreset.xsetp.onb) v(xcore.xreset.xsetp.onx) v(xcore.xreset.xsetp.hold) v(xcore.xreset.xsetp.gate) v(xcore.xreset.xsetp.bottom) v(xcore.xreset.xsetp.top) v(xcore.xreset.xsetp.pgate) v(xcore.xreset.xsetp.mid)
save v(xcore.xdac.xplate6p.xpar.onb) v(xcore.xdac.xplate6p.xpar.onx) v(xcore.xdac.xplate6p.xpar.hold) v(xcore.xdac.xplate6p.xpar.gate) v(xcore.xdac.xplate6p.xpar.bottom) v(xcore.xdac.xplate6p.xpar.top) v(xcore.xdac.xplate6p.xpar.pgate) v(xcore.xdac.xplate6p.xpar.mid)
save v(xcore.xdac.xplate5p.xpar.onb) v(xcore.xdac.xplate5p.xpar.onx) v(xcore.xdac.xplate5p.xpar.hold) v(xcore.xdac.xplate5p.xpar.gate) v(xcore.xdac.xplate5p.xpar.bottom) v(xcore.xdac.xplate5p.xpar.top) v(xcore.xdac.xplate5p.xpar.pgate) v(xcore.xdac.xplate5p.xpar.mid)
save v(xcore.xdac.xplate4p.xpar.onb) v(xcore.xdac.xplate4p.xpar.onx) v(xcore.xdac.xplate4p.xpar.hold) v(xcore.xdac.xplate4p.xpar.gate) v(xcore.xdac.xplate4p.xpar.bottom) v(xcore.xdac.xplate4p.xpar.top) v(xcore.xdac.xplate4p.xpar.pgate) v(xcore.xdac.xplate4p.xpar.mid)
save v(xcore.xdac.xplate3p.xpar.onb) v(xcore.xdac.xplate3p.xpar.onx) v(xcore.xdac.xplate3p.xpar.hold) v(xcore.xdac.xplate3p.xpar.gate) v(xcore.xdac.xplate3p.xpar.bottom) v(xcore.xdac.xplate3p.xpar.top) v(xcore.xdac.xplate3p.xpar.pgate) v(xcore.xdac.xplate3p.xpar.mid)
save v(xcore.xdac.xplate2p.xpar.onb) v(xcore.xdac.xplate2p.xpar.onx) v(xcore.xdac.xplate2p.xpar.hold) v(xcore.xdac.xplate2p.xpar.gate) v(xcore.xdac.xplate2p.xpar.bottom) v(xcore.xdac.xplate2p.xpar.top) v(xcore.xdac.xplate2p.xpar.pgate) v(xcore.xdac.xplate2p.xpar.mid)
save v(xcore.xdac.xplate1p.xpar.onb) v(xcore.xdac.xplate1p.xpar.onx) v(xcore.xdac.xplate1p.xpar.hold) v(xcore.xdac.xplate1p.xpar.gate) v(xcore.xdac.xplate1p.xpar.bottom) v(xcore.xdac.xplate1p.xpar.top) v(xcore.xdac.xplate1p.xpar.pgate) v(xcore.xdac.xplate1p.xpar.mid)
save v(xcore.xdac.xplate0p.xpar.onb) v(xcore.xdac.xplate0p.xpar.onx) v(xcore.xdac.xplate0p.xpar.hold) v(xcore.xdac.xplate0p.xpar.gate) v(xcore.xdac.xplate0p.xpar.bottom) v(xcore.xdac.xplate0p.xpar.top) v(xcore.xdac.xplate0p.xpar.pgate) v(xcore.xdac.xplate0p.xpar.mid)
run
set filetype=binary
write beamform_stress.raw v(vdd) v(xcore.xbank0.xcell0.trkon) v(xcore.xbank0.xcell0.xtrackp.onb) v(xcore.xbank0.xcell0.xtrackp.onx) v(xcore.xbank0.xcell0.xtrackp.hold) v(xcore.xbank0.xcell0.xtrackp.gate) v(inp0) v(xcore.xbank0.xcell0.holdp) v(xcore.xbank0.xcell0.xtrackp.bottom) v(xcore.xbank0.xcell0.xtrackp.top) v(xcore.xbank0.xcell0.xtrackp.pgate) v(xcore.xbank0.xcell0.xtrackp.mid) v(xcore.xbank0.xcell0.rdon) v(xcore.xbank0.xcell0.xreadp.onb) v(xcore.xbank0.xcell0.xreadp.onx) v(xcore.xbank0.xcell0.xreadp.hold) v(xcore.xbank0.xcell0.xreadp.gate) v(xcore.sump) v(xcore.xbank0.xcell0.xreadp.bottom) v(xcore.xbank0.xcell0.xreadp.top) v(xcore.xbank0.xcell0.xreadp.pgate) v(xcore.xbank0.xcell0.xreadp.mid) v(xcore.xreset.rst_on) v(xcore.xreset.xsetp.onb) v(xcore.xreset.xsetp.onx) v(xcore.xreset.xsetp.hold) v(xcore.xreset.xsetp.gate) v(vcm) v(xcore.xreset.xsetp.bottom) v(xcore.xreset.xsetp.top) v(xcore.xreset.xsetp.pgate) v(xcore.xreset.xsetp.mid) v(xcore.xdac.par6_on) v(xcore.xdac.xplate6p.xpar.onb) v(xcore.xdac.xplate6p.xpar.onx) v(xcore.xdac.xplate6p.xpar.hold) v(xcore.xdac.xplate6p.xpar.gate) v(xcore.xdac.plate6p) v(xcore.xdac.xplate6p.xpar.bottom) v(xcore.xdac.xplate6p.xpar.top) v(xcore.xdac.xplate6p.xpar.pgate) v(xcore.xdac.xplate6p.xpar.mid) v(xcore.xdac.par5_on) v(xcore.xdac.xplate5p.xpar.onb) v(xcore.xdac.xplate5p.xpar.onx) v(xcore.xdac.xplate5p.xpar.hold) v(xcore.xdac.xplate5p.xpar.gate) v(xcore.xdac.plate5p) v(xcore.xdac.xplate5p.xpar.bottom) v(xcore.xdac.xplate5p.xpar.top) v(xcore.xdac.xplate5p.xpar.pgate) v(xcore.xdac.xplate5p.xpar.mid) v(xcore.xdac.par4_on) v(xcore.xdac.xplate4p.xpar.onb) v(xcore.xdac.xplate4p.xpar.onx) v(xcore.xdac.xplate4p.xpar.hold) v(xcore.xdac.xplate4p.xpar.gate) v(xcore.xdac.plate4p) v(xcore.xdac.xplate4p.xpar.bottom) v(xcore.xdac.xplate4p.xpar.top) v(xcore.xdac.xplate4p.xpar.pgate) v(xcore.xdac.xplate4p.xpar.mid) v(xcore.xdac.par3_on) v(xcore.xdac.xplate3p.xpar.onb) v(xcore.xdac.xplate3p.xpar.onx) v(xcore.xdac.xplate3p.xpar.hold) v(xcore.xdac.xplate3p.xpar.gate) v(xcore.xdac.plate3p) v(xcore.xdac.xplate3p.xpar.bottom) v(xcore.xdac.xplate3p.xpar.top) v(xcore.xdac.xplate3p.xpar.pgate) v(xcore.xdac.xplate3p.xpar.mid) v(xcore.xdac.par2_on) v(xcore.xdac.xplate2p.xpar.onb) v(xcore.xdac.xplate2p.xpar.onx) v(xcore.xdac.xplate2p.xpar.hold) v(xcore.xdac.xplate2p.xpar.gate) v(xcore.xdac.plate2p) v(xcore.xdac.xplate2p.xpar.bottom) v(xcore.xdac.xplate2p.xpar.top) v(xcore.xdac.xplate2p.xpar.pgate) v(xcore.xdac.xplate2p.xpar.mid) v(xcore.xdac.par1_on) v(xcore.xdac.xplate1p.xpar.onb) v(xcore.xdac.xplate1p.xpar.onx) v(xcore.xdac.xplate1p.xpar.hold) v(xcore.xdac.xplate1p.xpar.gate) v(xcore.xdac.plate1p) v(xcore.xdac.xplate1p.xpar.bottom) v(xcore.xdac.xplate1p.xpar.top) v(xcore.xdac.xplate1p.xpar.pgate) v(xcore.xdac.xplate1p.xpar.mid) v(xcore.xdac.par0_on) v(xcore.xdac.xplate0p.xpar.onb) v(xcore.xdac.xplate0p.xpar.onx) v(xcore.xdac.xplate0p.xpar.hold) v(xcore.xdac.xplate0p.xpar.gate) v(xcore.xdac.plate0p) v(xcore.xdac.xplate0p.xpar.bottom) v(xcore.xdac.xplate0p.xpar.top) v(xcore.xdac.xplate0p.xpar.pgate) v(xcore.xdac.xplate0p.xpar.mid)

let half = v(vdd)[0] / 2
let vrefp_volts = 1.35
let vrefn_volts = 0.45

* period starts: sum_rst falls at c0 rise of periods 1, 2, ...
* zeros, so that a missing reset edge ends the loops below at once
let period_start = vector(21) * 0
let period = 1
while period < 21
  meas tran start_time when v(sum_rst)=$&half fall=$&period > /dev/null
  let period_start[period] = start_time
  let period = period + 1
end

* each conversion: the three samples it sums and the code it gave
echo "conversion code valid sum_volts" > conversions.txt
let conversion = 4
while conversion < 20
  let total = 0
  let element = 0
  while element < 3
    let sample_period = conversion - (2 - element)
    let line = 4 * element + sample_period - 4 * floor(sample_period / 4)
    let window = period_start[sample_period] - 1n
    meas tran sample_time when v(trk$&line)=$&half fall=1 td=$&window > /dev/null
    meas tran value_p find v(sp$&element) at=$&sample_time > /dev/null
    meas tran value_n find v(sn$&element) at=$&sample_time > /dev/null
    let total = total + value_p - value_n
    let element = element + 1
  end
  let read_time = period_start[conversion + 1] + 20n
  let code = 0
  let weight = 128
  let bit = 7
  while bit >= 0
    meas tran level find v(code$&bit) at=$&read_time > /dev/null
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
    let bit = bit - 1
  end
  meas tran valid_level find v(valid) at=$&read_time > /dev/null
  let valid_bit = 0
  if valid_level > half
    let valid_bit = 1
  end
  echo "$&conversion $&code $&valid_bit $&total" >> conversions.txt
  let conversion = conversion + 1
end

* comparator output at every rising clock edge of the sixteen conversions: it must sit
* within 10 % of a rail whenever the logic samples it
let undecided = 0
let edge_time = floor(period_start[4] / 10n) * 10n + 10.05n
while edge_time < period_start[20]
  meas tran cmp_level find v(cmp) at=$&edge_time > /dev/null
  if cmp_level > 0.1 * v(vdd)[0]
    if cmp_level < 0.9 * v(vdd)[0]
      let undecided = undecided + 1
    end
  end
  let edge_time = edge_time + 10n
end
echo "cmp_undecided_edges = $&undecided"

* common level of the summing node at the decisions (c1 to c8 fall) and at the end of
* each reset, over the sixteen conversions
let common = (v(xcore.sump) + v(xcore.sumn)) / 2
let cm_min = v(vdd)[0]
let cm_max = 0
let cm_reset_min = v(vdd)[0]
let cm_reset_max = 0
let conversion = 4
while conversion < 20
  let first_edge = floor(period_start[conversion] / 10n) * 10n
  let decision_time = first_edge - 0.5n
  meas tran level find common at=$&decision_time > /dev/null
  if level < cm_reset_min
    let cm_reset_min = level
  end
  if level > cm_reset_max
    let cm_reset_max = level
  end
  let decision = 1
  while decision < 9
    let decision_time = first_edge + decision * 10n + 5.05n
    meas tran level find common at=$&decision_time > /dev/null
    if level < cm_min
      let cm_min = level
    end
    if level > cm_max
      let cm_max = level
    end
    let decision = decision + 1
  end
  let conversion = conversion + 1
end
echo "cm_min_v = $&cm_min"
echo "cm_max_v = $&cm_max"
echo "cm_reset_min_v = $&cm_reset_min"
echo "cm_reset_max_v = $&cm_reset_max"

* supply and reference power over the sixteen conversions
let window_start = period_start[5]
let window_stop = period_start[20]
meas tran supply_current avg i(vdd) from=$&window_start to=$&window_stop > /dev/null
meas tran refp_current avg i(vrefp) from=$&window_start to=$&window_stop > /dev/null
meas tran refn_current avg i(vrefn) from=$&window_start to=$&window_stop > /dev/null
meas tran cm_current avg i(vcm) from=$&window_start to=$&window_stop > /dev/null
let supply_uw = -supply_current * v(vdd)[0] * 1e6
let reference_uw = (abs(refp_current) * vrefp_volts + abs(refn_current) * vrefn_volts + abs(cm_current) * 0.9) * 1e6
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
.endc
.end
