mb_comparator input-referred noise estimate

* ngspice has no periodic noise analysis, so this is an estimate. A copy of the comparator
* is held as at the start of evaluation, and its input-referred noise density is integrated
* from 1 kHz up to 1/(2 T), where T is the time a clocked copy takes from the mid-rise of
* its tail clock until its integrating nodes have fallen to half the supply.

* the bottom of the summing node's planned common mode at the decisions, 0.75 V to 1.0 V
* (beamform measures 0.77 to 0.85 V); its rows at 1.0 V set common_mode
.param common_mode=0.75
* known input noise for the bench's own tests, off by default
.param test_noise_gain=0 test_noise_ohm=10k

vsupply vdd 0 {vdd}
vground vss 0 0
vcommon cm 0 {common_mode}

* timing copy, clocked once to find the integration time
vclock clock_source 0 pulse({vdd} 0 1n 100p 100p 5n 10n)
rclock clock_source timing_clk 50
venable enable_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
renable enable_source timing_en 50
xtiming cm cm timing_clk timing_en timing_outp timing_outn vdd vss mb_comparator
ctimingp timing_outp vss 10f
ctimingn timing_outn vss 10f

* noise copy, evaluating, with its precharged nodes held at vdd by inductors that are
* open at the analysis frequencies
vdifferential inp cm dc 0 ac 1
etest comparator_inp inp test_noise 0 {test_noise_gain}
rtest test_noise 0 {test_noise_ohm}
xdut comparator_inp cm vss vdd outp outn vdd vss mb_comparator
coutp outp vss 10f
coutn outn vss 10f
lholddm xdut.dm vdd 1
lholddp xdut.dp vdd 1
lholdxm xdut.xm vdd 1
lholdxp xdut.xp vdd 1

.control
set num_threads=1
save v(vdd) v(xtiming.eval) v(xtiming.dm) v(xtiming.xm)
tran 5p 4n
meas tran supply find v(vdd) at=0.5n > /dev/null
let half = supply/2
meas tran integration_start when v(xtiming.eval)=half rise=1 > /dev/null
meas tran integration_end when v(xtiming.dm)=half fall=1 > /dev/null
let integration_ns = (integration_end - integration_start)*1e9
let bandwidth = 1/(2*integration_ns*1e-9)
echo integration_ns = $&integration_ns

* the timing run keeps the configuration's KLU solver, on which the held copy's transient
* does not stall (the default solver stalled at 0.75 to 1.0 V on the extracted comparator);
* .noise refuses KLU, so the default solver comes back for it
delete all
option sparse
* 200 points a decade: at 20, inoise_total overstated a known resistor's noise by 10 % on
* the extracted comparator against the integral of the printed spectrum
noise v(xdut.dm, xdut.dp) vdifferential dec 200 1k $&bandwidth
setplot noise2
let comparator_noise_uv = inoise_total*1e6
print comparator_noise_uv
.endc
.end
