.subckt mb_comparator inp inn clk en outp outn vdd vss

* input inverters
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ clock input inverter, drives the gate only
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ clock input inverter, drives the gate only
xenan enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, en is not timing critical
xenap enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, en is not timing critical
xenbn eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, en is not timing critical
xenbp eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, en is not timing critical

* clock gate and driver
* en only changes while clk is high, so the gate never passes a short pulse
xgn1 evalb clkb gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock driver only
xgn2 gate eni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock driver only
xgp1 evalb clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock driver only
xgp2 evalb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock driver only
xdrn eval evalb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the reset gates low within a quarter of a nanosecond
xdrp eval evalb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the tail on in well under 100 ps

* strongarm
* the input pair is drawn as two rows of six 6 um fingers, inp and inn interleaved in common
* centroid with a dummy at each end; each side has three drain strips and half of the four
* inner tail strips, and each dummy, held off, adds the tail strip at its row's end
xtail tail eval vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail current sets the integration time and the noise bandwidth
xinp dm inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16 $ 12 um2 keeps the pair at 1.5 mV offset sigma, wide for low noise
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16 $ 12 um2 keeps the pair at 1.5 mV offset sigma, wide for low noise
xdummym1 dm vss tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=0 as=1.74 pd=0 ps=12.58 $ end dummy of the first row
xdummym2 dm vss tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=0 as=1.74 pd=0 ps=12.58 $ end dummy of the first row
xdummyp1 dp vss tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=0 as=1.74 pd=0 ps=12.58 $ end dummy of the second row
xdummyp2 dp vss tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=0 as=1.74 pd=0 ps=12.58 $ end dummy of the second row
xlnm xm xp dm vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long enough that its offset adds about 0.6 mV
xlnp xp xm dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long enough that its offset adds about 0.6 mV
xlpm xm xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration speed, offset divided by the integration gain
xlpp xp xm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration speed, offset divided by the integration gain
xrxm xm eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, resets in a fraction of the high phase
xrxp xp eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, resets in a fraction of the high phase
xrdm dm eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, resets in a fraction of the high phase
xrdp dp eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, resets in a fraction of the high phase

* output buffers
* the latch outputs drive inverters rather than the nand gates, whose input capacitance
* depends on the held decision and would add hysteresis
xbm1n sm xm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the latch node
xbm1p sm xm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch node
xbp1n sp xp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the latch node
xbp1p sp xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch node
xbm2n smb sm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one nand input
xbm2p smb sm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one nand input
xbp2n spb sp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one nand input
xbp2p spb sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one nand input

* sr latch
* the third input of each nand holds outp low while en is low, and is tied high on the
* other side so that both halves load alike
xsan1 outp smb sa1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of three pulls 10 fF of load down in time
xsan2 sa1 outn sa2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of three pulls 10 fF of load down in time
xsan3 sa2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of three pulls 10 fF of load down in time
xsap1 outp smb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of load and its wire
xsap2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of load and its wire
xsap3 outp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of load and its wire
xsbn1 outn spb sb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of three pulls 10 fF of load down in time
xsbn2 sb1 outp sb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of three pulls 10 fF of load down in time
xsbn3 sb2 eni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of three pulls 10 fF of load down in time
xsbp1 outn spb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of load and its wire
xsbp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of load and its wire
xsbp3 outn eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of load and its wire

.ends
