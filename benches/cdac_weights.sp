cdac bit weights, one bit at a time in parallel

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
.param bit=0
vpar6_source par6_source 0 pwl(0 0 31n 0 31.1n {vdd*(bit==6)})
rpar6 par6_source par6 50
vpar5_source par5_source 0 pwl(0 0 31n 0 31.1n {vdd*(bit==5)})
rpar5 par5_source par5 50
vpar4_source par4_source 0 pwl(0 0 31n 0 31.1n {vdd*(bit==4)})
rpar4 par4_source par4 50
vpar3_source par3_source 0 pwl(0 0 31n 0 31.1n {vdd*(bit==3)})
rpar3 par3_source par3 50
vpar2_source par2_source 0 pwl(0 0 31n 0 31.1n {vdd*(bit==2)})
rpar2 par2_source par2 50
vpar1_source par1_source 0 pwl(0 0 31n 0 31.1n {vdd*(bit==1)})
rpar1 par1_source par1 50
vpar0_source par0_source 0 pwl(0 0 31n 0 31.1n {vdd*(bit==0)})
rpar0 par0_source par0 50
vidle idle 0 0

xcdac sump sumn vrefp vrefn pre par6 par5 par4 par3 par2 par1 par0 idle idle idle idle idle idle idle vdd 0 mb_cdac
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

* one lsb is an eighth of the probe step with the bit connected
let index = 0
while index < 7
  alterparam bit = $&index
  reset
  run
  let vd = v(sump) - v(sumn)
  meas tran start find vd at=30.9n > /dev/null
  meas tran final find vd at=40.9n > /dev/null
  meas tran probe find vd at=45.9n > /dev/null
  let step = 8 * (final - start) / (probe - final)
  set number = "$&index"
  echo "bit{$number}_lsb = $&step"
  let index = index + 1
end
.endc
.end
