# Parameters of the real-number core model (model/mb_core_model.sv) from block simulations at
# the run's corner. Decks go through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so they see the
# corner and the cells as signoff does.

source [file join [file dirname [info script]] noise_budget.tcl]

namespace eval model_characterise {
    variable elements 3
    variable element_lsb 6.25e-3
    variable control_delay
    variable noise_temperature 85
    variable edge 0.1e-9

    # Three conversions, a, b and c, each with one cell of every element; a and b have
    # mirrored inputs. Element 2's cell tracks early, so that its step at 7.5 ns gives the
    # time constant.
    variable runs {a b c}
    variable cells {a {0 4 8} b {1 5 9} c {2 6 10}}
    variable start {a 0 b 110e-9 c 220e-9}
    variable step_time 7.5e-9
    variable slope 2e7
    variable level {a {0.72 0.72 0.72} b {-0.72 -0.72 -0.72} c {0.4 0.4 0.4}}
    variable ramp {a {1 -1 0} b {-1 1 0} c {1 -1 0}}

    # Each of a and b connects its bits along its own successive approximation, bit 6 first
    # (+1 par, -1 anti). Conversion c repeats a's connections on a smaller charge, so that the
    # two differ only by the charge of their cells, and the node's capacitance after each bit
    # is the ratio of their differences. Taken from the ac deck instead, bit 6's weight came
    # out 3 LSB light at slow_cold.
    variable pattern {a {-1 -1 -1 -1 1 1 -1} b {1 1 1 1 -1 -1 1} c {-1 -1 -1 -1 1 1 -1}}

    # Each conversion waits one cycle before its first bit, and so ends a cycle late. The
    # comparator's input capacitance before its first evaluation differs from that before
    # the later ones, and the wait shows by how much.
    variable idle {a 1 b 1 c 1}

    # the model's parameters, in the order of its file
    variable order {
        track_tau_s aperture_delay_s pedestal_v hold_gain node_attenuation read_offset_v ktc_noise_v
        bit0_weight_v bit1_weight_v bit2_weight_v bit3_weight_v bit4_weight_v bit5_weight_v bit6_weight_v
        bit0_anti_weight_v bit1_anti_weight_v bit2_anti_weight_v bit3_anti_weight_v bit4_anti_weight_v
        bit5_anti_weight_v bit6_anti_weight_v
        bit0_load bit1_load bit2_load bit3_load bit4_load bit5_load bit6_load
        comparator_offset_v comparator_noise_v comparator_delay_s noise_seed
    }
}

proc model_characterise::fail {message} {
    error "model characterisation: $message"
}

# The controls reach the core as late as in the transistor benches: the cosimulation's delay in
# benches/beamform.sp, plus half of the bridges' 100 ps edge.
proc model_characterise::read_control_delay {deck} {
    variable edge
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.model control d_cosim .*\mdelay=([0-9.]+)n\s*$} $text -> delay]} {
        fail "$deck has no cosimulation delay in ns"
    }
    return [expr {$delay * 1e-9 + $edge / 2}]
}
set model_characterise::control_delay [model_characterise::read_control_delay \
    [file join [file dirname [info script]] .. beamform.sp]]

# nominal sample instant of a conversion: trk falls at c0 fall, its line crosses half supply
# half an edge after the control delay
proc model_characterise::nominal_sample {run} {
    variable start
    variable control_delay
    variable edge
    expr {[dict get $start $run] + 15e-9 + $control_delay + $edge / 2}
}

# element input, differential, as piecewise-linear points {time volts ...}
proc model_characterise::input_points {element} {
    variable runs
    variable start
    variable level
    variable ramp
    variable slope
    variable step_time
    variable edge
    set points {}
    foreach run $runs {
        set sample [nominal_sample $run]
        set offset [dict get $start $run]
        set target [lindex [dict get $level $run] $element]
        set direction [lindex [dict get $ramp $run] $element]
        if {$direction != 0} {
            set from $offset
            set to [expr {$sample + 3e-9}]
            lappend points $from [expr {$target + $direction * $slope * ($from - $sample)}]
            lappend points $to [expr {$target + $direction * $slope * ($to - $sample)}]
        } else {
            set other [lindex [dict get $level [expr {$run eq "a" ? "b" : "a"}]] $element]
            set at [expr {$offset + $step_time}]
            lappend points $offset $other $at $other [expr {$at + $edge}] $target
        }
        if {$run ne [lindex $runs end]} {
            lappend points [expr {$offset + 60e-9}] [lindex $points end]
        }
    }
    return $points
}

proc model_characterise::level_at {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    if {$time <= $previous_time} {
        return $previous_value
    }
    foreach {next_time next_value} [lrange $points 2 end] {
        if {$time <= $next_time} {
            if {$next_time == $previous_time} {
                return $next_value
            }
            set fraction [expr {($time - $previous_time) / ($next_time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($next_value - $previous_value)}]
        }
        set previous_time $next_time
        set previous_value $next_value
    }
    return $previous_value
}

proc model_characterise::pwl {points scale common} {
    set text "pwl("
    foreach {time value} $points {
        append text [format " %.6gn %.6g" [expr {$time * 1e9}] [expr {$common + $scale * $value}]]
    }
    return "$text )"
}

# a control line high over each {rise fall} pair of clock edge times, with the control delay
proc model_characterise::control {name windows} {
    variable control_delay
    variable edge
    set text "pwl(0 0"
    foreach {rise fall} $windows {
        foreach {time from to} [list $rise 0 1 $fall 1 0] {
            set begin [expr {($time + $control_delay) * 1e9}]
            set end [expr {$begin + $edge * 1e9}]
            append text [format " %.4fn {%s} %.4fn {%s}" $begin [expr {$from ? "vdd" : "0"}] \
                             $end [expr {$to ? "vdd" : "0"}]]
        }
    }
    return "v$name $name 0 $text)"
}

proc model_characterise::core_deck {root} {
    variable runs
    variable cells
    variable start
    variable pattern
    variable elements
    variable idle
    variable step_time

    set text "model characterisation: the core with three cells read and the cdac stepped\n"
    append text ".include $root/analog/mb_delay_bank.spice\n.include $root/analog/mb_core.spice\n\n"
    append text "vdd vdd 0 {vdd}\nvlow low 0 0\n\n"

    append text "* element inputs through 2 kOhm\n"
    for {set element 0} {$element < $elements} {incr element} {
        set points [input_points $element]
        append text "vp$element sp$element 0 [pwl $points 0.5 0.9]\n"
        append text "vn$element sn$element 0 [pwl $points -0.5 0.9]\n"
        append text "rp$element sp$element inp$element 2k\nrn$element sn$element inn$element 2k\n"
    }

    append text "\n* references, common level and clock through 50 Ohm\n"
    append text "vrefp refp_source 0 1.35\nrrefp refp_source vrefp 50\n"
    append text "vrefn refn_source 0 0.45\nrrefn refn_source vrefn 50\n"
    append text "vcm cm_source 0 0.9\nrcm cm_source vcm 50\n"
    append text "vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)\nrclk clk_source clk 50\n"

    # control lines, timed as mb_sar_ctrl drives them with the cosimulation's delay
    append text "\n* control lines\n"
    set lines [dict create]
    foreach run $runs {
        set t0 [dict get $start $run]
        lassign [dict get $cells $run] cell0 cell1 cell2
        dict lappend lines sum_rst $t0 [expr {$t0 + 10e-9}]
        dict lappend lines dac_pre [expr {$t0 + 5e-9}] [expr {$t0 + 25e-9}]
        dict lappend lines trk$cell0 [expr {$t0 + 5e-9}] [expr {$t0 + 15e-9}]
        dict lappend lines trk$cell1 [expr {$t0 + 5e-9}] [expr {$t0 + 15e-9}]
        dict lappend lines trk$cell2 $t0 [expr {$t0 + 15e-9}]
        set wait [expr {[dict get $idle $run] * 10e-9}]
        set end [expr {$t0 + 100e-9 + $wait}]
        foreach cell [list $cell0 $cell1 $cell2] {
            dict lappend lines rd$cell [expr {$t0 + 20e-9}] $end
        }
        dict lappend lines cmp_en [expr {$t0 + 20e-9}] $end
        foreach connection [dict get $pattern $run] bit {6 5 4 3 2 1 0} {
            set name [expr {$connection > 0 ? "par$bit" : "anti$bit"}]
            dict lappend lines $name [expr {$t0 + (90 - 10 * $bit) * 1e-9 + $wait}] $end
        }
    }
    set pins {}
    foreach name {trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11
                  rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 sum_rst dac_pre
                  par6 par5 par4 par3 par2 par1 par0 anti6 anti5 anti4 anti3 anti2 anti1 anti0 cmp_en} {
        if {[dict exists $lines $name]} {
            append text "[control $name [dict get $lines $name]]\n"
            lappend pins $name
        } else {
            lappend pins low
        }
    }
    append text "\nxcore inp0 inn0 inp1 inn1 inp2 inn2 vrefp vrefn vcm clk\n+ [join $pins " "]\n+ cmp vdd 0 mb_core\n"
    append text "\n* the summing node floats until the first reset\n"
    append text ".ic v(xcore.sump)=0.9 v(xcore.sumn)=0.9\n"
    # at the default tolerances the code step moved by 1 % at fast_hot
    set stop [expr {([dict get $start [lindex $runs end]] + 112e-9) * 1e9}]
    append text ".option reltol=1e-4\n.tran 50p [format %.0f $stop]n\n\n"

    # measurements
    append text ".control\nset num_threads=1\n"
    set saves {v(vdd) v(clk) v(xcore.clk_late) v(xcore.sump) v(xcore.sumn)}
    foreach run $runs {
        foreach cell [dict get $cells $run] {
            lappend saves v(trk$cell) [hold $cell p] [hold $cell n]
        }
    }
    append text "save [join $saves " "]\nrun\n"
    append text "let half = v(vdd)\[0\] / 2\nlet node = v(xcore.sump) - v(xcore.sumn)\n"
    append text "meas tran clock_fall when v(clk)=\$&half fall=1 td=20n\n"
    append text "meas tran late_fall when v(xcore.clk_late)=\$&half fall=1 td=20n\n"
    append text "let decision_delay = late_fall - clock_fall\n"
    foreach run $runs {
        set t0 [dict get $start $run]
        lassign [dict get $cells $run] cell0 cell1 cell2
        append text "meas tran sample_$run when v(trk$cell0)=\$&half fall=1 td=[ns [expr {$t0 + 10e-9}]]\n"
        foreach cell [dict get $cells $run] element {0 1 2} {
            append text "let held = [hold $cell p] - [hold $cell n]\n"
            append text "meas tran hold_${run}_$element find held at=[ns [expr {$t0 + 21e-9}]]\n"
        }
        # the node at each decision, where the comparator's delayed clock falls
        set wait [dict get $idle $run]
        for {set decision 0} {$decision < 8 + $wait} {incr decision} {
            set at [ns [expr {$t0 + (25 + 10 * $decision) * 1e-9}]]
            set name [expr {$decision == 0 ? "node_${run}_0" : $decision <= $wait ? "node_${run}_idle" : "node_${run}_[expr {$decision - $wait}]"}]
            append text "let at = $at + decision_delay\nmeas tran $name find node at=\$&at\n"
        }
        for {set decision 0} {$decision < 8} {incr decision} {
            set at [ns [expr {$t0 + (25.05 + 10 * $decision) * 1e-9}]]
            append text "let at = $at + decision_delay\n"
            append text "meas tran commonp_${run}_$decision find v(xcore.sump) at=\$&at\n"
            append text "meas tran commonn_${run}_$decision find v(xcore.sumn) at=\$&at\n"
        }
        # time constant of element 2's step
        append text "let step_hold = [hold $cell2 p] - [hold $cell2 n]\n"
        set hold step_hold
        set step [expr {$t0 + $step_time}]
        append text "meas tran before_$run find $hold at=[ns [expr {$step - 0.1e-9}]]\n"
        append text "meas tran after_$run find $hold at=[ns [expr {$t0 + 16e-9}]]\n"
        append text "let level10 = before_$run + 0.1 * (after_$run - before_$run)\n"
        append text "let level90 = before_$run + 0.9 * (after_$run - before_$run)\n"
        append text "meas tran t10_$run when $hold=\$&level10 cross=1 td=[ns $step]\n"
        append text "meas tran t90_$run when $hold=\$&level90 cross=1 td=[ns $step]\n"
    }
    set printed {}
    foreach run $runs {
        lappend printed sample_$run before_$run after_$run t10_$run t90_$run
        foreach element {0 1 2} {
            lappend printed hold_${run}_$element
        }
        for {set decision 0} {$decision < 8} {incr decision} {
            lappend printed node_${run}_$decision commonp_${run}_$decision commonn_${run}_$decision
        }
    }
    foreach run $runs {
        lappend printed node_${run}_idle
    }
    lappend printed decision_delay
    foreach name $printed {
        append text "echo \"$name = \$&$name\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc model_characterise::hold {cell side} {
    set bank [expr {$cell / 4}]
    set index [expr {$cell % 4}]
    return "v(xcore.xbank$bank.xcell$index.hold$side)"
}

proc model_characterise::ns {seconds} {
    format %.4fn [expr {$seconds * 1e9}]
}

# least squares of y on the columns of rows, by the normal equations
proc model_characterise::fit {rows ys} {
    set width [llength [lindex $rows 0]]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows y $ys {
            set sum [expr {$sum + [lindex $row $i] * $y}]
        }
        lappend vector $sum
    }
    # gaussian elimination with partial pivoting
    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $width} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            fail "the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row 0} {$row < $width} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $width} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result {}
    for {set i 0} {$i < $width} {incr i} {
        lappend result [expr {[lindex $vector $i] / [lindex $matrix $i $i]}]
    }
    return $result
}

# a finite number, as ngspice prints one
proc model_characterise::is_number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

proc model_characterise::figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "the core deck did not print $name"
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        fail "the core deck printed '$value' for $name"
    }
    return $value
}

# read "name = value" lines that a deck printed
proc model_characterise::read_figures {log} {
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Each bit's load, the growth of the node's capacitance as it connects, as a fraction of the
# node with three cells read, from conversions a and c
proc model_characterise::bit_loads {figures} {
    variable pattern
    if {[dict get $pattern a] ne [dict get $pattern c]} {
        fail "conversions a and c do not connect the same bits"
    }
    set difference [expr {[figure $figures node_a_idle] - [figure $figures node_c_idle]}]
    if {abs($difference) < 0.05} {
        fail "conversions a and c hold nearly the same charge"
    }
    set loads [dict create]
    set previous 0.0
    set step 0
    foreach bit {6 5 4 3 2 1 0} {
        incr step
        set after [expr {[figure $figures node_a_$step] - [figure $figures node_c_$step]}]
        if {$after * $difference <= 0} {
            fail "conversions a and c swap sides after bit $bit connects"
        }
        set load [expr {$difference / $after - 1.0}]
        if {$load <= $previous} {
            fail "the node does not grow as bit $bit connects: load [format %.4f $previous] to [format %.4f $load]"
        }
        dict set loads $bit [expr {$load - $previous}]
        set previous $load
    }
    return $loads
}

# Core parameters from the figures of the core deck. Returns a dict of name {value source}.
proc model_characterise::core_parameters {figures} {
    variable runs
    variable level
    variable ramp
    variable slope
    variable pattern
    variable elements

    # tracking time constant, element 2's step in conversions a and b
    set taus {}
    foreach run {a b} {
        set swing [expr {[figure $figures after_$run] - [figure $figures before_$run]}]
        if {abs($swing) < 0.3} {
            fail "element 2's step in conversion $run moved its cell by [format %.3f $swing] V only"
        }
        set rise [expr {[figure $figures t90_$run] - [figure $figures t10_$run]}]
        if {$rise <= 0} {
            fail "element 2's step in conversion $run has no 10 % to 90 % time"
        }
        lappend taus [expr {$rise / log(9.0)}]
    }
    set tau [expr {([lindex $taus 0] + [lindex $taus 1]) / 2}]

    # held = gain * (v + slope * lag) + pedestal over the nine cells
    set rows {}
    set helds {}
    foreach run $runs {
        set sample [figure $figures sample_$run]
        for {set element 0} {$element < $elements} {incr element} {
            set input [level_at [input_points $element] $sample]
            set input_slope [expr {$slope * [lindex [dict get $ramp $run] $element]}]
            dict set inputs $run $element [list $input $input_slope]
            lappend rows [list $input $input_slope 1.0]
            lappend helds [figure $figures hold_${run}_$element]
        }
    }
    lassign [fit $rows $helds] gain gain_lag pedestal
    if {$gain < 0.5 || $gain > 1.5} {
        fail "hold gain [format %.4f $gain] is not near 1"
    }
    set lag [expr {$gain_lag / $gain}]
    set pedestal_v [expr {$pedestal / $gain}]

    # the node before the first evaluation against the same charge before the second
    foreach run {a b} {
        set first_node [figure $figures node_${run}_0]
        if {abs($first_node) < 1e-3} {
            fail "conversion $run's node is too small to scale its first decision"
        }
        set first_scale($run) [expr {[figure $figures node_${run}_idle] / $first_node}]
        if {$first_scale($run) < 0.9 || $first_scale($run) > 1.1} {
            fail "the node moved by a factor [format %.4f $first_scale($run)] between $run's first two decisions with no bit connected"
        }
    }

    # node attenuation and read offset, the two conversions' charges against their nodes
    foreach run {a b} {
        set sum 0.0
        dict for {element pair} [dict get $inputs $run] {
            lassign $pair input input_slope
            set sum [expr {$sum + $input + $input_slope * $lag + $pedestal_v}]
        }
        set charge($run) $sum
        set node($run) [figure $figures node_${run}_idle]
    }
    if {abs($charge(a) - $charge(b)) < 0.1} {
        fail "the two conversions hold nearly the same charge"
    }
    set attenuation [expr {($node(a) - $node(b)) / ($charge(a) - $charge(b))}]
    if {$attenuation <= 0.05 || $attenuation >= 1} {
        fail "node attenuation [format %.4f $attenuation] is not between 0.05 and 1"
    }
    set read_offset [expr {($node(a) + $node(b) - $attenuation * ($charge(a) + $charge(b))) / 2}]

    # The node's capacitance after each bit, over that with the cells alone, from a and c:
    # the same bits at the same instants add the same charge to both, so their nodes differ
    # by their cells' charges over the capacitance.
    set loads [bit_loads $figures]

    # Each bit's charge from the node before and after it connects. The node's capacitance
    # grows by the loads of the bits already connected. Every bit connects par in one of a
    # and b and anti in the other.
    set result [dict create]
    foreach run {a b} {
        set shift($run) 0.0
    }
    set load 0.0
    set step 0
    foreach bit {6 5 4 3 2 1 0} {
        incr step
        set load [expr {$load + [dict get $loads $bit]}]
        foreach run {a b} {
            set connection [lindex [dict get $pattern $run] $step-1]
            set now [expr {[figure $figures node_${run}_$step] * (1.0 + $load) - $node($run)}]
            set weight [expr {$connection * ($now - $shift($run)) / $attenuation}]
            set shift($run) $now
            if {$weight <= 0} {
                fail "bit $bit weighs [format %.4g $weight] V in conversion $run"
            }
            set name [expr {$connection > 0 ? "bit${bit}_weight_v" : "bit${bit}_anti_weight_v"}]
            if {[dict exists $result $name]} {
                fail "bit $bit connects the same way in both conversions"
            }
            dict set result $name [list $weight \
                "core deck, node before and after bit $bit connects [expr {$connection > 0 ? {par} : {anti}}] in conversion $run"]
        }
        dict set result bit${bit}_load [list [dict get $loads $bit] \
            "core deck, nodes of conversions a and c before and after bit $bit connects"]
    }

    dict set result track_tau_s [list $tau "core deck, 10 % to 90 % of element 2's 1.44 V step, both conversions"]
    dict set result aperture_delay_s [list [expr {$lag + $tau}] "core deck, fit of nine held cells on ramps of +-20 mV/ns, plus the time constant"]
    dict set result pedestal_v [list $pedestal_v "core deck, fit of nine held cells"]
    dict set result hold_gain [list $gain "core deck, fit of nine held cells"]
    dict set result node_attenuation [list $attenuation \
        [format "core deck, node before the second decision of both conversions, %.5f and %.5f of the first" \
             $first_scale(a) $first_scale(b)]]
    dict set result read_offset_v [list $read_offset "core deck, node before the second decision less the held charge"]

    return $result
}

# the summing node's common level at the decisions, for the comparator decks
proc model_characterise::node_common {figures} {
    variable runs
    set total 0.0
    set count 0
    foreach run $runs {
        for {set decision 0} {$decision < 8} {incr decision} {
            set total [expr {$total + ([figure $figures commonp_${run}_$decision] + [figure $figures commonn_${run}_$decision]) / 2}]
            incr count
        }
    }
    return [expr {$total / $count}]
}

proc model_characterise::run_deck {folder name text {temperature ""}} {
    global env
    set folder [file normalize $folder]
    set lines [split $text "\n"]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    if {$temperature ne ""} {
        puts $handle ".temp $temperature"
    }
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [join [lrange $lines 1 end] "\n"]
    close $handle
    # ngspice leaves model warning files in its working folder
    set here [pwd]
    cd $folder
    set began [clock milliseconds]
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    if {$status} {
        fail "ngspice failed on $deck:\n[string range $log end-2000 end]"
    }
    puts [format "model characterisation: %s took %.1f s" $name $seconds]
    return $log
}

# a project deck with its common_mode parameter set
proc model_characterise::project_deck {root name common_mode} {
    set handle [open [file join $root benches $name.sp] r]
    set text [read $handle]
    close $handle
    if {![regsub -line {^(\.param\s+(?:\S+\s+)*)common_mode=\S+} $text "\\1common_mode=[format %.4f $common_mode]" text]} {
        fail "benches/$name.sp has no common_mode parameter"
    }
    return $text
}

proc model_characterise::printed {log name deck} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![is_number $value]} {
        fail "the $deck deck did not print $name"
    }
    return $value
}

# summing-node capacitances for the kT/C estimate, as the noise bench takes them
proc model_characterise::capacitance_deck {root common_mode} {
    return [string map [list ROOT $root NODE [format %.4f $common_mode]] {model characterisation: summing-node capacitance, open, read and connected
.include ROOT/analog/mb_delay_bank.spice
.include ROOT/analog/mb_core.spice
vsupply vdd 0 {vdd}
vlow low 0 0
vcm cm 0 0.9
vrefp vrefp 0 1.35
vrefn vrefn 0 0.45
vread read 0 0
vbits bits 0 0
iprobe 0 xcore.sump dc 0 ac 1
vnode node 0 NODE
vnoden xcore.sumn 0 dc NODE
rbias xcore.sump node 1g
xcore cm cm cm cm cm cm vrefp vrefn node low
+ low low low low low low low low low low low low
+ read low low low read low low low read low low low
+ low low bits bits bits bits bits bits bits low low low low low low low
+ low cmp vdd 0 mb_core
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 1e6 1e6
let node_open_ff = 1e15 / (2 * pi * 1e6 * abs(v(xcore.sump)))
print node_open_ff
alter vread dc = $supply
ac lin 1 1e6 1e6
let node_read_ff = 1e15 / (2 * pi * 1e6 * abs(v(xcore.sump)))
print node_read_ff
alter vbits dc = $supply
ac lin 1 1e6 1e6
let node_connected_ff = 1e15 / (2 * pi * 1e6 * abs(v(xcore.sump)))
print node_connected_ff
.endc
.end
}]
}

# Every parameter of the model at the run's corner, as a dict of name {value source}.
proc model_characterise::characterise {root folder} {
    global env
    variable elements
    variable element_lsb
    variable noise_temperature
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            fail "$name is not set; run this inside a signoff command bench"
        }
    }

    set log [run_deck $folder model_core [core_deck $root]]
    set figures [read_figures $log]
    set common_mode [node_common $figures]
    set at [format "at the node's %.3f V" $common_mode]

    # The node's capacitances for the kT/C estimate are taken at 85 C, as the noise row's
    # are: in the operating point the boot gates are not bootstrapped, and at ss and -20 C
    # the read switches then leave the cells off the node.
    set log [run_deck $folder model_capacitance [capacitance_deck $root $common_mode] $noise_temperature]
    set node [expr {[printed $log node_open_ff capacitance] * 1e-15}]
    set read [expr {[printed $log node_read_ff capacitance] * 1e-15}]
    set total [expr {[printed $log node_connected_ff capacitance] * 1e-15}]
    set parameters [core_parameters $figures]
    dict set parameters node_common_v [list $common_mode "core deck, mean of the node's common level at the 24 decisions"]

    set log [run_deck $folder model_offset [project_deck $root comparator_offset $common_mode]]
    dict set parameters comparator_offset_v [list [expr {[printed $log offset_mv offset] * 1e-3}] \
        "comparator_offset deck $at, this corner's own offset"]

    set log [run_deck $folder model_speed [project_deck $root comparator_speed $common_mode]]
    dict set parameters comparator_delay_s [list [expr {[printed $log decision_ns speed] * 1e-9}] \
        "comparator_speed deck $at, slower of the two 1 mV decisions"]

    set log [run_deck $folder model_noise [project_deck $root comparator_noise $common_mode] $noise_temperature]
    set comparator_volts [expr {[printed $log comparator_noise_uv noise] * 1e-6}]
    set hold [expr {($read - $node) / $elements}]
    set plates [expr {$total - $read}]
    set kelvin [expr {$noise_temperature + 273.15}]
    if {[catch {noise_budget $kelvin $hold $plates $node $total $comparator_volts} budget]} {
        fail $budget
    }
    dict set parameters comparator_noise_v [list $comparator_volts \
        "comparator_noise deck $at, .noise estimate at $noise_temperature C"]
    dict set parameters ktc_noise_v [list [expr {[dict get $budget ktc_lsb] * $elements * $element_lsb}] \
        "kT/C of hold, plates and node at $noise_temperature C, capacitances from the ac deck, an estimate"]
    dict set parameters noise_seed [list 1 "fixed"]
    return $parameters
}


# the model's parameter file, with each source as a comment above its line
proc model_characterise::write_parameters {path parameters} {
    variable order
    set handle [open $path w]
    foreach name $order {
        if {![dict exists $parameters $name]} {
            close $handle
            fail "no value for $name"
        }
        lassign [dict get $parameters $name] value source
        puts $handle "# $source"
        puts $handle [format "%-20s %.10g" $name $value]
    }
    close $handle
}

proc model_characterise::print_parameters {parameters} {
    variable order
    foreach name [concat $order node_common_v] {
        if {[dict exists $parameters $name]} {
            lassign [dict get $parameters $name] value source
            puts [format "parameter %-20s %13.6g  %s" $name $value $source]
        }
    }
}
