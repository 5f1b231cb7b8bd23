core stress test deck: two switches in series inside a wrapper
vsupply vdd 0 1.8
aclock [on] [don] bridge
xtop a b on vdd 0 wrapper
.subckt wrapper a b on vdd vss
xfirst a mid on vdd vss mb_boot_gate
xsecond mid b on vdd vss mb_boot_gate wn=2
cload mid vss 1f
.ends
.end
