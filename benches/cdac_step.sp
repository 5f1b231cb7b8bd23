cdac bit 6 step in each polarity

vsupply vdd 0 {vdd}

* references and common level, 50 ohm each
vrefp_source vrefp_source 0 1.35
rrefp vrefp_source vrefp 50
vrefn_source vrefn_source 0 0.45
rrefn vrefn_source vrefn 50
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50

* controls on a 10 ns clock with c9 rise at 1 ns, 100 ps edges
vrst_source rst_source 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
rrst rst_source rst 50
vpre_source pre_source 0 pwl(0 0 6n 0 6.1n {vdd} 21n {vdd} 21.1n 0)
rpre pre_source pre 50
.param anti=0
vpar_source par_source 0 pwl(0 0 31n 0 31.1n {vdd*(1-anti)})
rpar par_source par6 50
vanti_source anti_source 0 pwl(0 0 31n 0 31.1n {vdd*anti})
ranti anti_source anti6 50
vidle idle 0 0

xcdac sump sumn vrefp vrefn pre par6 idle idle idle idle idle idle anti6 idle idle idle idle idle idle vdd 0 mb_cdac
xreset sump sumn vcm rst vdd 0 mb_sum_reset

* estimated wire load and comparator input
cwirep sump 0 100f
cwiren sumn 0 100f
ccomparatorp sump 0 20f
ccomparatorn sumn 0 20f

* lsb probe, 8 units a side stepped by 0.45 v in opposite directions
vprobep_source probep_source 0 pwl(0 0.9 41n 0.9 41.1n 1.35)
rprobep probep_source probep 50
vproben_source proben_source 0 pwl(0 0.9 41n 0.9 41.1n 0.45)
rproben proben_source proben 50
xprobep sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xproben sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8

* three held samples of 48 units a side
xhold0p sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48
xhold1p sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48
xhold2p sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48
xhold0n sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48
xhold1n sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48
xhold2n sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=48 mult=48

.option reltol=1e-4
.ic v(sump)=0.95 v(sumn)=0.85
.tran 100p 46n

.control
set num_threads=1
save sump sumn

* one lsb is an eighth of the probe step. The node's junctions make its capacitance depend a
* little on the sign of the step, so both polarities are scaled by the mean of their two probes.
run
let vd = v(sump) - v(sumn)
meas tran start find vd at=30.9n > /dev/null
meas tran edge find vd at=36n > /dev/null
meas tran final find vd at=40.9n > /dev/null
meas tran probe find vd at=45.9n > /dev/null

alterparam anti=1
reset
run
let vd = v(sump) - v(sumn)
meas tran start find vd at=30.9n > /dev/null
meas tran edge find vd at=36n > /dev/null
meas tran final find vd at=40.9n > /dev/null
meas tran probe find vd at=45.9n > /dev/null

let lsb = (tran1.probe - tran1.final + probe - final) / 16
let step_par = (tran1.final - tran1.start) / lsb
let step_anti = (final - start) / lsb
let mismatch = abs(step_par) - abs(step_anti)
let settling_par = abs(tran1.edge - tran1.final) / lsb
let settling_anti = abs(edge - final) / lsb
echo "step_par_lsb = $&step_par"
echo "step_anti_lsb = $&step_anti"
echo "step_mismatch_lsb = $&mismatch"
echo "settling_par_lsb = $&settling_par"
echo "settling_anti_lsb = $&settling_anti"
.endc
.end
