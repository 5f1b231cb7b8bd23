.subckt mb_cdac sump sumn vrefp vrefn pre par6 par5 par4 par3 par2 par1 par0 anti6 anti5 anti4 anti3 anti2 anti1 anti0 vdd vss

* control inputs
* Every control input passes a minimum-pulse filter. An enable is formed from two registers
* that switch on one edge, so it can pulse the wrong way for up to 90 ps at ss, which a boot
* gate would pass onto the node.
xpar6_filter par6 par6_on vdd vss mb_cdac_filter
xanti6_filter anti6 anti6_on vdd vss mb_cdac_filter
xpar5_filter par5 par5_on vdd vss mb_cdac_filter
xanti5_filter anti5 anti5_on vdd vss mb_cdac_filter
xpar4_filter par4 par4_on vdd vss mb_cdac_filter
xanti4_filter anti4 anti4_on vdd vss mb_cdac_filter
xpar3_filter par3 par3_on vdd vss mb_cdac_filter
xanti3_filter anti3 anti3_on vdd vss mb_cdac_filter
xpar2_filter par2 par2_on vdd vss mb_cdac_filter
xanti2_filter anti2 anti2_on vdd vss mb_cdac_filter
xpar1_filter par1 par1_on vdd vss mb_cdac_filter
xanti1_filter anti1 anti1_on vdd vss mb_cdac_filter
xpar0_filter par0 par0_on vdd vss mb_cdac_filter
xanti0_filter anti0 anti0_on vdd vss mb_cdac_filter
xpre_filter pre pre_clean vdd vss mb_cdac_filter

* precharge drivers
* The precharge devices are released slowly so that most of their channel charge returns to the
* reference, and pre_on follows pre_bar so that the pfets open before the nfets.
xpre_input pre_clean pre_bar_in vdd vss mb_cdac_inverter wn=0.42 wp=0.84 $ minimum, light load on the filter
xpre_stage pre_bar_in pre_in vdd vss mb_cdac_inverter wn=1 wp=2 $ fans out to the 4 um pull-down
xpre_pdrive pre_in pre_bar vdd vss mb_cdac_inverter wn=4 wp=0.84 lengthp=0.5 $ fast turn-on, 2.5 ns release on 107 um of pfet gate
xpre_ndrive pre_bar pre_on vdd vss mb_cdac_inverter wn=0.84 lengthn=0.5 wp=8 $ fast turn-on, slow release on 107 um of nfet gate

* Each plate's units are one capacitor instance. ngspice multiplies the kit's MIM by m, and
* the kit's MIM divides its mismatch by sqrt(w l mult) (it has no mf parameter), so with both
* at the unit count the instance draws the mismatch of the sum of its units. Each bit's
* bootstrap capacitor is about three times the load on its gate node.

* bit 6
xplate6p plate6p sump sumn vrefp pre_on pre_bar par6_on anti6_on vdd vss mb_cdac_plate units=64 wb=0.84 cb=8.4
xplate6n plate6n sumn sump vrefn pre_on pre_bar par6_on anti6_on vdd vss mb_cdac_plate units=64 wb=0.84 cb=8.4
xunits6p plate6p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=65 mult=65 $ one unit over binary, for the charge its switches take
xunits6n plate6n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=65 mult=65 $ same as xunits6p

* bit 5
xplate5p plate5p sump sumn vrefp pre_on pre_bar par5_on anti5_on vdd vss mb_cdac_plate units=32 wb=0.42 cb=6.1
xplate5n plate5n sumn sump vrefn pre_on pre_bar par5_on anti5_on vdd vss mb_cdac_plate units=32 wb=0.42 cb=6.1
xunits5p plate5p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xunits5n plate5n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32

* bit 4
xplate4p plate4p sump sumn vrefp pre_on pre_bar par4_on anti4_on vdd vss mb_cdac_plate units=16 wb=0.42 cb=4.45
xplate4n plate4n sumn sump vrefn pre_on pre_bar par4_on anti4_on vdd vss mb_cdac_plate units=16 wb=0.42 cb=4.45
xunits4p plate4p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xunits4n plate4n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* bit 3
xplate3p plate3p sump sumn vrefp pre_on pre_bar par3_on anti3_on vdd vss mb_cdac_plate units=8 wb=0.42 cb=3.4
xplate3n plate3n sumn sump vrefn pre_on pre_bar par3_on anti3_on vdd vss mb_cdac_plate units=8 wb=0.42 cb=3.4
xunits3p plate3p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xunits3n plate3n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8

* bit 2
xplate2p plate2p sump sumn vrefp pre_on pre_bar par2_on anti2_on vdd vss mb_cdac_plate units=4 wb=0.42 cb=2.7
xplate2n plate2n sumn sump vrefn pre_on pre_bar par2_on anti2_on vdd vss mb_cdac_plate units=4 wb=0.42 cb=2.7
xunits2p plate2p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xunits2n plate2n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4

* bit 1
xplate1p plate1p sump sumn vrefp pre_on pre_bar par1_on anti1_on vdd vss mb_cdac_plate units=2 wb=0.42 cb=2.3
xplate1n plate1n sumn sump vrefn pre_on pre_bar par1_on anti1_on vdd vss mb_cdac_plate units=2 wb=0.42 cb=2.3
xunits1p plate1p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xunits1n plate1n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2

* bit 0
xplate0p plate0p sump sumn vrefp pre_on pre_bar par0_on anti0_on vdd vss mb_cdac_plate units=1 wb=0.42 cb=2
xplate0n plate0n sumn sump vrefn pre_on pre_bar par0_on anti0_on vdd vss mb_cdac_plate units=1 wb=0.42 cb=2
xunits0p plate0p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunits0n plate0n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends

.subckt mb_cdac_inverter in out vdd vss wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ sized by the instance
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ sized by the instance
.ends

* out is in and a delayed copy of in, so a high pulse shorter than the delay never reaches
* out and a release passes at once. Only the delayed copy's rise is slow.
.subckt mb_cdac_filter in out vdd vss
xinput in inb vdd vss mb_cdac_inverter wn=0.42 wp=0.84 $ minimum, light load on the logic
xslow inb slow vdd vss mb_cdac_inverter wn=0.42 wp=0.42 lengthp=0.6 $ weak pull-up sets the delay
xload vss slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, 0.45 to 1.1 ns over the corners
xsharp slow delayb vdd vss mb_cdac_inverter wn=0.42 wp=0.84 $ restores the slow edge

* nor of the two low-active copies
xnora out inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast release
xnorb out delayb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnorpa stack inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04 $ two in series, each twice the buffer's pfet
xnorpb out delayb stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04 $ same as xnorpa

* estimated wire loads
cwslow slow vss 0.5f $ estimated wire load
cwout out vss 3f $ estimated line to the two plates' boot gates
.ends

* Switches of one plate, `units` times the unit slice. The precharge pair is `units` copies of
* the unit device, so its model bin and junctions are the unit's at every bit. mb_boot_gate draws
* each device as one finger (pd = 2w + 0.58), which leaves a gate of n units 0.58 um of drain
* perimeter short of n unit gates on each of its two plate-side devices. Each precharge device
* carries that perimeter for the two boot gate devices of its own type, 1.16 (1 - 1/n) um a copy.
.subckt mb_cdac_plate plate par_node anti_node vref pre pre_bar par anti vdd vss units=1 wb=0.42 cb=2
xprechargep plate pre_bar vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd={1.42+1.16*(1-1/units)} ps=1.42 m={units} mult={units} $ minimum, reaches vrefp
xprechargen plate pre vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd={1.42+1.16*(1-1/units)} ps=1.42 m={units} mult={units} $ minimum, reaches vrefn, and its gate kick offsets the pfet's
xpar par_node plate par vdd vss mb_boot_gate wn={units*0.42} wp={units*0.42} wb={wb} cb={cb} $ minimum per unit, scaled with the weight
xanti anti_node plate anti vdd vss mb_boot_gate wn={units*0.42} wp={units*0.42} wb={wb} cb={cb} $ same as xpar
.ends
