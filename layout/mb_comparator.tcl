# usage, from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mb_comparator.tcl
# MB_LAYOUT_OUT names the output folder (default build/layout); MB_LAYOUT_DRC set prints
# Magic's full DRC of the cell.

set out build/layout
if {[info exists env(MB_LAYOUT_OUT)]} {
    set out $env(MB_LAYOUT_OUT)
}
file mkdir $out

load mb_comparator -silent
snap internal
drc off

# geometry helpers (um)

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hbar {layer y x1 x2 {height 0.2}} {
    rect $layer $x1 [expr {$y - $height / 2}] $x2 [expr {$y + $height / 2}]
}

proc vbar {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# via1 is drawn 0.26 square and each metal needs 0.03 more on two opposite sides
proc via1 {x y {lower v} {upper h}} {
    pad via1 $x $y 0.26 0.26
    if {$lower eq "v"} {pad metal1 $x $y 0.26 0.32} else {pad metal1 $x $y 0.32 0.26}
    if {$upper eq "v"} {pad metal2 $x $y 0.26 0.32} else {pad metal2 $x $y 0.32 0.26}
}

# via2 is drawn 0.28 square, met2 needs 0.045 more on two opposite sides, met3 0.025 around
proc via2 {x y {lower v}} {
    pad via2 $x $y 0.28 0.28
    if {$lower eq "v"} {pad metal2 $x $y 0.28 0.37} else {pad metal2 $x $y 0.37 0.28}
    pad metal3 $x $y 0.34 0.34
}

# met1 to met3
proc stack {x y} {
    via1 $x $y v h
    pad metal2 $x $y 0.37 0.37
    via2 $x $y v
}

# devices

# the generator's cell reaches past the diffusion on the side without gate contacts by the
# poly end cap (nfet) or by the nwell around it (pfet), so a device is placed from that edge
# of its bounding box rather than from its centre
array set far_side {nfet 0.13 pfet 0.31}

# device with its diffusion centred at (x, y), gate contacts both, top or bottom
proc device {name type w l nf x y contacts} {
    global far_side device
    set topc [expr {$contacts ne "bottom"}]
    set botc [expr {$contacts ne "top"}]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf m 1 guard 0 \
        topc $topc botc $botc
    select cell $name
    lassign [box values] llx lly urx ury
    set width [expr {($urx - $llx) * 0.005}]
    set height [expr {($ury - $lly) * 0.005}]
    set left [grid [expr {$x - $width / 2}]]
    switch $contacts {
        top {set bottom [expr {$y - $w / 2.0 - $far_side($type)}]}
        bottom {set bottom [expr {$y + $w / 2.0 + $far_side($type) - $height}]}
        default {set bottom [expr {$y - $height / 2}]}
    }
    move to ${left}um [grid $bottom]um
    select clear
    dict set device $name [dict create type $type w $w l $l nf $nf x $x y $y]
}

# centre of source/drain strip i (0 .. nf), counted from the left
proc strip {name i} {
    global device
    dict with device $name {}
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {max($l, 0.185) + 0.29}]
    }
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

# centre of the gate contact on the given side
proc gate_y {name side} {
    global device
    dict with device $name {}
    set reach [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $reach : $y - $reach}]
}

proc bottom {name} {
    global device
    dict with device $name {}
    return [expr {$y - $w / 2.0}]
}

proc top {name} {
    global device
    dict with device $name {}
    return [expr {$y + $w / 2.0}]
}

# strip extended in met1 to a rail; the generator's strip metal stops short of the diffusion
# ends, so the extension starts at the device's centre
proc to_rail {name i rail} {
    global device
    vbar metal1 [strip $name $i] [dict get $device $name y] $rail 0.23
}

# gate contact joined to another gate contact or a level in the channel
proc gate_line {x y1 y2} {
    vbar metal1 $x $y1 $y2 0.29
}

# rails and taps

set half_width 8.6
set spine 8.3

proc rail {y kind} {
    global half_width
    set left [expr {-$half_width + 0.3}]
    set right [expr {$half_width - 0.3}]
    if {$kind eq "ptap"} {
        rect psubdiff $left [expr {$y - 0.21}] $right [expr {$y + 0.21}]
        rect psubdiffcont [expr {$left + 0.1}] [expr {$y - 0.085}] [expr {$right - 0.1}] [expr {$y + 0.085}]
    } else {
        rect nsubdiff $left [expr {$y - 0.21}] $right [expr {$y + 0.21}]
        rect nsubdiffcont [expr {$left + 0.1}] [expr {$y - 0.085}] [expr {$right - 0.1}] [expr {$y + 0.085}]
    }
    rect locali [expr {$left + 0.02}] [expr {$y - 0.17}] [expr {$right - 0.02}] [expr {$y + 0.17}]
    rect viali [expr {$left + 0.15}] [expr {$y - 0.085}] [expr {$right - 0.15}] [expr {$y + 0.085}]
    hbar metal1 $y -$half_width $half_width 0.5
}

# vertical plan (um)
set vdd0 0.0
set clock_p_top 2.7
set clock_n_bottom 5.9
set channel_a {3.62 4.32 5.02}
set vss1 8.5
set row1 12.5
set row2 19.9
set vss2 23.9
set latch_n_bottom 24.55
set channel_c {27.45 28.15 28.85}
set core_p_bottom 29.8
set vdd3 32.45
set digital_p_bottom 33.15
set channel_d {35.1 35.8 36.5}
set digital_n_bottom 37.4
set vss4 39.05

lassign $channel_a a1 a2 a3
lassign $channel_c c1 c2 c3
lassign $channel_d d1 d2 d3

# band A: clock gate and tail

# gate contacts face across the channel
proc clock_p {name w x} {
    global clock_p_top
    device $name pfet $w 0.15 1 $x [expr {$clock_p_top - $w / 2.0}] top
}
proc clock_n {name w x} {
    global clock_n_bottom
    device $name nfet $w 0.15 1 $x [expr {$clock_n_bottom + $w / 2.0}] bottom
}

clock_p xclkp 1.3 -5.2
clock_n xclkn 0.65 -5.2
clock_p xgp2 1 -3.9
clock_n xgn2 1 -3.9
clock_p xgp1 1 -2.6
clock_n xgn1 1 -2.6
clock_p xdrp 2 -1.3
clock_n xdrn 1 -1.3
clock_n xtail 2 0
clock_p xenap 0.84 1.3
clock_n xenan 0.42 1.3
clock_p xenbp 0.84 2.6
clock_n xenbn 0.42 2.6

set clock_p_strap [expr {$clock_p_top - 0.3}]
set clock_n_strap [expr {$clock_n_bottom + 0.21}]

# supplies
foreach {p n} {xclkp xclkn xgp2 xgn2 xgp1 xgn1 xdrp xdrn} {
    to_rail $p 0 $vdd0
}
foreach name {xenap xenbp} {to_rail $name 0 $vdd0}
foreach name {xclkn xgn2 xdrn xtail xenan xenbn} {to_rail $name 0 $vss1}

# shared gates of each column
foreach {p n} {xclkp xclkn xgp2 xgn2 xgp1 xgn1 xdrp xdrn xenap xenan xenbp xenbn} {
    gate_line [dict get $device $p x] [gate_y $p top] [gate_y $n bottom]
}
gate_line 0 $a3 [gate_y xtail bottom]

# drains to a met2 staple
proc staple {p n x strip_index {x_staple {}}} {
    global clock_p_strap clock_n_strap
    set xs [strip $p $strip_index]
    if {$x_staple eq ""} {set x_staple [expr {$xs + 0.24}]}
    via1 $xs $clock_p_strap
    via1 [strip $n $strip_index] $clock_n_strap
    hbar metal2 $clock_p_strap $xs $x_staple 0.26
    hbar metal2 $clock_n_strap [strip $n $strip_index] $x_staple 0.26
    vbar metal2 $x_staple $clock_p_strap $clock_n_strap
    return $x_staple
}

# clkb over met3
set clkb [staple xclkp xclkn -5.2 1]
via2 $clkb $a2
hbar metal3 $a2 $clkb -2.6 0.34
stack -2.6 $a2

# clock gate
set gate_node_y [expr {$clock_n_bottom + 0.5}]
hbar metal1 $gate_node_y [strip xgn2 1] [strip xgn1 0] 0.23
via1 [strip xgp2 1] $clock_p_strap
via1 [strip xgp1 1] $clock_p_strap
hbar metal2 $clock_p_strap [strip xgp2 1] [strip xgp1 1] 0.26
set evalb [staple xgp1 xgn1 -2.6 1]
via1 $evalb $a1 v v
hbar metal1 $a1 $evalb -1.3 0.23

# eval to the tail and up the axis
set eval_staple [staple xdrp xdrn -1.3 1]
hbar metal2 $a3 $eval_staple 0 0.26
stack 0 $a3

# two tail trunks, one each side of the eval trunk, so that dm and dp see the same wiring
set tail_y [expr {$clock_n_bottom + 1.1}]
set tail_centre [dict get $device xtail y]
via1 [strip xtail 1] $tail_centre
rect metal2 [expr {[strip xtail 1] - 0.13}] [expr {$tail_centre - 0.13}] 0.7 $tail_y
hbar metal2 $tail_y -0.7 0.7 0.26
via2 -0.7 $tail_y h
via2 0.7 $tail_y h

# enable inverters
set enb [staple xenap xenan 1.3 1]
via1 $enb $a2 v v
hbar metal1 $a2 $enb 2.6 0.23
set eni [staple xenbp xenbn 2.6 1]
via2 $eni $a1
hbar metal3 $a1 -3.9 7.47 0.34
stack -3.9 $a1

# band B: input pair
#
#   row 1:  tail | D | dm | A | tail | B | dp | B | tail | A | dm | D | tail
#   row 2:  tail | D | dp | B | tail | A | dm | A | tail | B | dp | D | tail
#
# A is inp, B is inn, D a dummy with its gate on vss. Row 2 is row 1 turned by 180 degrees
# with inp and inn, dm and dp exchanged. The dummies' outer strips go to the tail, which
# keeps their junctions off dm and dp.

device xin1 nfet 6 0.5 6 0 $row1 both
device xin2 nfet 6 0.5 6 0 $row2 both

proc input_row {name y outer centre outer_y centre_y outer_end centre_end gate_nets dummy_side dummy_rail} {
    # straps
    foreach i {1 5} {via1 [strip $name $i] [expr {$y + $outer_y}]}
    hbar metal2 [expr {$y + $outer_y}] [strip $name 1] $outer_end 0.26
    hbar metal2 [expr {$y + $outer_y}] [strip $name 5] $outer_end 0.26
    via1 [strip $name 3] [expr {$y + $centre_y}]
    hbar metal2 [expr {$y + $centre_y}] [strip $name 3] $centre_end 0.26
    foreach i {0 2 4 6} {via1 [strip $name $i] $y}
    hbar metal2 $y [strip $name 0] [strip $name 6] 0.26

    # gates, one net a side
    foreach {fingers side end} $gate_nets {
        set gy [gate_y $name $side]
        set xs {}
        foreach j $fingers {
            set gx [expr {[strip $name $j] + 0.395}]
            via1 $gx $gy h h
            lappend xs $gx
        }
        hbar metal2 $gy [lindex $xs 0] $end 0.26
        hbar metal2 $gy [lindex $xs end] $end 0.26
    }

    # dummy gates
    foreach j {0 5} {
        set gx [expr {[strip $name $j] + 0.395}]
        vbar metal1 $gx [gate_y $name $dummy_side] $dummy_rail 0.46
    }
}

set trunk_dm -3.2
set trunk_dp 3.2
set trunk_inp -4.0
set trunk_inn 4.0

input_row xin1 $row1 dm dp 1.2 -1.2 $trunk_dm $trunk_dp \
    [list {1 4} top $trunk_inp {2 3} bottom $trunk_inn] bottom $vss1
input_row xin2 $row2 dp dm -1.2 1.2 $trunk_dp $trunk_dm \
    [list {2 3} top $trunk_inp {1 4} bottom $trunk_inn] top $vss2

# trunks
via2 $trunk_dm [expr {$row1 + 1.2}] h
via2 $trunk_dm [expr {$row2 + 1.2}] h
via2 $trunk_dp [expr {$row1 - 1.2}] h
via2 $trunk_dp [expr {$row2 - 1.2}] h
set latch_strap [expr {$latch_n_bottom + 1.0}]
# both trunks reach past the lowest gate strap, so each crosses two straps of its own input
set trunk_bottom [expr {$row1 - 3.525}]
vbar metal3 $trunk_dm $trunk_bottom $latch_strap 0.34
vbar metal3 $trunk_dp $trunk_bottom $latch_strap 0.34

foreach y [list [expr {$row1 + 3.275}] [expr {$row2 + 3.275}]] {via2 $trunk_inp $y h}
foreach y [list [expr {$row1 - 3.275}] [expr {$row2 - 3.275}]] {via2 $trunk_inn $y h}
vbar metal3 $trunk_inp [expr {$row1 - 3.275}] [expr {$row2 + 3.275}] 0.34
vbar metal3 $trunk_inn [expr {$row1 - 3.275}] [expr {$row2 + 3.275}] 0.34

foreach x {-0.7 0.7} {
    via2 $x $row1 h
    via2 $x $row2 h
    vbar metal3 $x $tail_y $row2 0.34
}

# eval drops to met2 below the cross links and rises to the level between them; the riser
# reaches as far past the xp link as it starts below the xm link, because 0.04 fF between
# eval-xm and eval-xp moves the offset by 0.3 mV
set eval_step [expr {$latch_n_bottom + 1.65}]
set eval_mirror [expr {2 * $c2 - $eval_step}]
vbar metal3 0 $a3 $eval_step 0.34
via2 0 $eval_step
vbar metal2 0 $eval_step $eval_mirror
via2 0 $c2
via2 0 $eval_mirror
vbar metal3 0 [expr {$eval_mirror - 0.17}] [expr {$eval_mirror + 0.55}] 0.34

# band C: latch and reset devices

device xlnm nfet 2 0.3 1 -1.3 [expr {$latch_n_bottom + 1.0}] top
device xlnp nfet 2 0.3 1 1.3 [expr {$latch_n_bottom + 1.0}] top
device xlpm pfet 2 0.15 1 -1.3 [expr {$core_p_bottom + 1.0}] bottom
device xlpp pfet 2 0.15 1 1.3 [expr {$core_p_bottom + 1.0}] bottom
device xrxm pfet 0.5 0.15 1 -2.6 [expr {$core_p_bottom + 0.25}] bottom
device xrxp pfet 0.5 0.15 1 2.6 [expr {$core_p_bottom + 0.25}] bottom
device xrdm pfet 0.5 0.15 1 -3.9 [expr {$core_p_bottom + 0.25}] bottom
device xrdp pfet 0.5 0.15 1 3.9 [expr {$core_p_bottom + 0.25}] bottom

set core_strap [expr {$core_p_bottom + 0.25}]

# supplies
foreach {name i} {xlpm 0 xlpp 1 xrxm 0 xrxp 1 xrdm 1 xrdp 0} {
    to_rail $name $i $vdd3
}

# latch gates
foreach {n p} {xlnm xlpm xlnp xlpp} {
    gate_line [dict get $device $n x] [gate_y $n top] [gate_y $p bottom]
}

# reset gates, eval in the middle level of the channel
foreach name {xrxm xrxp xrdm xrdp} {
    set gx [dict get $device $name x]
    gate_line $gx $c2 [gate_y $name bottom]
    stack $gx $c2
}
hbar metal3 $c2 -3.9 3.9 0.34

# latch and integrating nodes
foreach side {-1 1} nlatch {xlnm xlnp} platch {xlpm xlpp} xreset {xrxm xrxp} dreset {xrdm xrdp} \
        trunk [list $trunk_dm $trunk_dp] {
    set inner [expr {$side < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]

    # latch node
    set x_staple [expr {0.8 * $side}]
    via1 [strip $nlatch $inner] $latch_strap
    hbar metal2 $latch_strap [strip $nlatch $inner] $x_staple 0.26
    vbar metal2 $x_staple $latch_strap $core_strap
    via1 [strip $platch $inner] $core_strap
    via1 [strip $xreset $inner] $core_strap
    hbar metal2 $core_strap [expr {0.7 * $side}] [strip $xreset $inner] 0.26

    # integrating node
    set x_reset_staple [expr {4.4 * $side}]
    via1 [strip $nlatch $outer] $latch_strap
    hbar metal2 $latch_strap [strip $nlatch $outer] $x_reset_staple 0.26
    via2 $trunk $latch_strap h
    vbar metal2 $x_reset_staple $latch_strap $core_strap
    via1 [strip $dreset $outer] $core_strap
    hbar metal2 $core_strap [strip $dreset $outer] $x_reset_staple 0.26
}

# cross coupling over met3
via2 -0.8 $c1
hbar metal3 $c1 -0.8 1.3 0.34
stack 1.3 $c1
via2 0.8 $c3
hbar metal3 $c3 0.8 -1.3 0.34
stack -1.3 $c3

# latch nodes up to the output buffers
via2 -0.7 $core_strap h
via2 0.7 $core_strap h
vbar metal3 -0.7 $core_strap $d1 0.34
vbar metal3 0.7 $core_strap $d1 0.34

# band D: output inverters and SR latch

proc digital_p {name x} {
    global digital_p_bottom
    device $name pfet 1 0.15 1 $x [expr {$digital_p_bottom + 0.5}] top
}
proc digital_n {name w x} {
    global digital_n_bottom
    device $name nfet $w 0.15 1 $x [expr {$digital_n_bottom + $w / 2.0}] bottom
}

set digital_p_strap [expr {$digital_p_bottom + 0.5}]
set digital_n_strap [expr {$digital_n_bottom + 0.25}]
set digital_n_link [expr {$digital_n_bottom + 0.5}]

foreach side {-1 1} letter {m p} nand {a b} {
    set columns {}
    foreach k {1 2 3 4 5} {lappend columns [expr {1.3 * $k * $side}]}
    lassign $columns x1 x2 x3 x4 x5
    set inner [expr {$side < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]

    digital_p xb${letter}1p $x1
    digital_n xb${letter}1n 0.5 $x1
    digital_p xb${letter}2p $x2
    digital_n xb${letter}2n 0.5 $x2
    digital_p xs${nand}p1 $x3
    digital_n xs${nand}n1 1 $x3
    digital_p xs${nand}p2 $x4
    digital_n xs${nand}n2 1 $x4
    digital_p xs${nand}p3 $x5
    digital_n xs${nand}n3 1 $x5

    # shared gates
    foreach {p n} [list xb${letter}1p xb${letter}1n xb${letter}2p xb${letter}2n xs${nand}p1 xs${nand}n1 \
            xs${nand}p2 xs${nand}n2 xs${nand}p3 xs${nand}n3] {
        gate_line [dict get $device $p x] [gate_y $p top] [gate_y $n bottom]
    }

    # supplies
    foreach name [list xb${letter}1p xb${letter}2p] {to_rail $name $inner $vdd3}
    foreach name [list xs${nand}p1 xs${nand}p3] {to_rail $name $outer $vdd3}
    to_rail xs${nand}p2 $inner $vdd3
    foreach name [list xb${letter}1n xb${letter}2n] {to_rail $name $inner $vss4}
    to_rail xs${nand}n3 $outer $vss4

    # inverter outputs to the next gate
    foreach column {1 2} next [list $x2 $x3] {
        set p xb${letter}${column}p
        set n xb${letter}${column}n
        set xs [strip $p $outer]
        set x_staple [expr {$xs + 0.24 * $side}]
        via1 $xs $digital_p_strap
        via1 $xs $digital_n_strap
        hbar metal2 $digital_p_strap $xs $x_staple 0.26
        hbar metal2 $digital_n_strap $xs $x_staple 0.26
        vbar metal2 $x_staple $digital_p_strap $digital_n_strap
        set y_link [expr {$column == 1 ? $d2 : $d3}]
        via1 $x_staple $y_link v v
        hbar metal1 $y_link $x_staple $next 0.23
    }

    # latch node from its trunk
    via2 [expr {0.7 * $side}] $d1 h
    hbar metal2 $d1 [expr {0.7 * $side}] $x1 0.26
    via1 $x1 $d1 v v

    # nand drains and series stack
    set out_x [strip xs${nand}p1 $inner]
    via1 $out_x $digital_p_strap
    via1 [strip xs${nand}p2 $outer] $digital_p_strap
    via1 [strip xs${nand}p3 $inner] $digital_p_strap
    hbar metal2 $digital_p_strap $out_x [strip xs${nand}p3 $inner] 0.26
    via1 [strip xs${nand}n1 $inner] $digital_n_strap
    vbar metal2 $out_x $digital_p_strap $digital_n_strap 0.26
    hbar metal1 $digital_n_link [strip xs${nand}n1 $outer] [strip xs${nand}n2 $inner] 0.23
    hbar metal1 $digital_n_link [strip xs${nand}n2 $outer] [strip xs${nand}n3 $inner] 0.23
}

# SR latch cross coupling
set outp_x [strip xsap1 1]
set outn_x [strip xsbp1 0]
via2 $outp_x $d2
hbar metal3 $d2 $outp_x 5.2 0.34
stack 5.2 $d2
via2 $outn_x $d3
hbar metal3 $d3 $outn_x -5.2 0.34
stack -5.2 $d3

# third nand inputs; vdd comes up on a met3 trunk that mirrors the eni trunk, so that the
# inputs and integrating nodes see the same quiet load on each side
vbar metal3 7.3 $a1 [expr {$d1 + 0.17}] 0.34
hbar metal3 $d1 6.5 7.3 0.34
stack 6.5 $d1
stack -7.3 $vdd0
vbar metal3 -7.3 $vdd0 [expr {$d1 + 0.17}] 0.34
hbar metal3 $d1 -6.5 -7.3 0.34
stack -6.5 $d1

# rails, wells, spines

rail $vdd0 ntap
rail $vss1 ptap
rail $vss2 ptap
rail $vdd3 ntap
rail $vss4 ptap
rect nwell [expr {-$half_width}] [expr {$vdd0 - 0.6}] $half_width [expr {$clock_p_top + 0.8}]
rect nwell [expr {-$half_width}] [expr {$core_p_bottom - 0.9}] $half_width [expr {$digital_p_bottom + 1.8}]

foreach y [list $vss1 $vss2 $vss4] {stack -$spine $y}
foreach y [list $vdd0 $vdd3] {stack $spine $y}
vbar metal3 -$spine [expr {$vdd0 - 0.3}] [expr {$vss4 + 0.3}] 0.6
vbar metal3 $spine [expr {$vdd0 - 0.3}] [expr {$vss4 + 0.3}] 0.6

# ports, in the schematic's order

proc port_label {name layer x y} {
    pad $layer $x $y 0.34 0.34
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

port_label inp metal3 $trunk_inp [expr {($row1 + $row2) / 2}]
port_label inn metal3 $trunk_inn [expr {($row1 + $row2) / 2}]
port_label clk metal1 -5.2 $a1
port_label en metal1 1.3 $a1
port_label outp metal2 $outp_x [expr {($d2 + $d3) / 2}]
port_label outn metal2 $outn_x [expr {($d2 + $d3) / 2}]
port_label vdd metal3 $spine [expr {($vdd3 + $vss4) / 2}]
port_label vss metal3 -$spine [expr {($vdd3 + $vss4) / 2}]

# write

select top cell
gds write $out/mb_comparator.gds

if {[info exists env(MB_LAYOUT_DRC)]} {
    drc on
    drc euclidean on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set total [drc list count total]
    puts "magic drc: $total"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b $boxes {
            puts "    [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
        }
    }
}

quit -noprompt
