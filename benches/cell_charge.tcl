# Offset and gain of cells that are each read onto a summing node of their own.
#
#   tclsh benches/cell_charge.tcl --charge Q --before T... --after T... --calibrate T0 T1 T2 T3
#       --reference V RAW INP:INN:HOLDP:HOLDN:SUMP:SUMN...
#
# The node is reset before each read, so the charge that the cell puts on it is the step of
# its differential voltage from the time before rd to the time after, times its capacitance
# a side. That capacitance is 2 Q over the differential step that a charge of +Q and -Q
# gives between the two calibration windows, and C_h is Q over the reference array's step.
# One element LSB is the charge of C_h at 6.25 mV. The first cell's figures are printed as
# figures and every cell's as a line of text.

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice_raw.tcl]

set element_lsb 6.25e-3

proc fail {message} {
    puts stderr "cell_charge: $message"
    exit 1
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "empty window"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc window {time trace from to} {
    set result {}
    foreach t $time v $trace {
        if {$t >= $from && $t < $to} {
            lappend result $v
        }
    }
    if {[llength $result] == 0} {
        error "no sample between [format %.4g $from] s and [format %.4g $to] s"
    }
    return $result
}

# value of a trace at one time, interpolated
proc value_at {time trace at} {
    set previousTime ""
    foreach t $time v $trace {
        if {$t >= $at} {
            if {$previousTime eq "" || $t == $at} {
                return $v
            }
            return [expr {$previousValue + ($v - $previousValue) * ($at - $previousTime) / ($t - $previousTime)}]
        }
        set previousTime $t
        set previousValue $v
    }
    error "the transient ends before [format %.4g $at] s"
}

proc difference {raw positive negative} {
    lmap p [spice_raw::column $raw $positive] n [spice_raw::column $raw $negative] {
        expr {$p - $n}
    }
}

# least-squares intercept and slope of y over x
proc line_fit {xs ys} {
    set count [llength $xs]
    set meanX [mean $xs]
    set meanY [mean $ys]
    set spread 0.0
    set covariance 0.0
    foreach x $xs y $ys {
        set spread [expr {$spread + ($x - $meanX) ** 2}]
        set covariance [expr {$covariance + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$spread < 1e-6} {
        error "the input levels do not differ, so no gain can be fitted"
    }
    set slope [expr {$covariance / $spread}]
    return [list [expr {$meanY - $slope * $meanX}] $slope]
}

proc numbers {option values count} {
    if {[llength $values] < $count} {
        error "$option needs at least $count times"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$option takes numbers, not '$value'"
        }
    }
}

proc main {arguments} {
    global element_lsb
    set charge ""
    set before {}
    set after {}
    set calibrate {}
    set reference ""
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --charge { set arguments [lassign $arguments charge] }
            --before { set arguments [lassign $arguments before] }
            --after { set arguments [lassign $arguments after] }
            --calibrate { set arguments [lassign $arguments calibrate] }
            --reference { set arguments [lassign $arguments reference] }
            default { lappend files $argument }
        }
    }
    if {![string is double -strict $charge] || $charge <= 0} {
        error "give the calibration charge as --charge Q in coulombs"
    }
    numbers --before $before 2
    numbers --after $after 2
    numbers --calibrate $calibrate 4
    if {[llength $before] != [llength $after]} {
        error "--before and --after need one time per level each"
    }
    if {[llength $calibrate] != 4} {
        error "--calibrate takes the two windows as four times"
    }
    foreach t0 $before t1 $after {
        if {$t1 <= $t0} {
            error "a read ends at [format %.4g $t1] s, before it starts"
        }
    }
    if {$reference eq ""} {
        error "give the reference array's vector as --reference"
    }
    if {[llength $files] < 2} {
        error "give the raw file and at least one INP:INN:HOLDP:HOLDN:SUMP:SUMN"
    }

    set raw [spice_raw::load [lindex $files 0]]
    set time [spice_raw::column $raw time]
    lassign $calibrate c0 c1 c2 c3
    if {[lindex $time end] < $c3} {
        error "the transient ends before the second calibration window"
    }

    set trace [spice_raw::column $raw $reference]
    set step [expr {[mean [window $time $trace $c2 $c3]] - [mean [window $time $trace $c0 $c1]]}]
    if {$step <= 0} {
        error "the reference array does not rise with the calibration charge"
    }
    set hold [expr {$charge / $step}]

    set first 1
    foreach spec [lrange $files 1 end] {
        set names [split $spec :]
        if {[llength $names] != 6} {
            error "'$spec' is not INP:INN:HOLDP:HOLDN:SUMP:SUMN"
        }
        lassign $names inp inn holdp holdn sump sumn
        set input [difference $raw $inp $inn]
        set held [difference $raw $holdp $holdn]
        set node [difference $raw $sump $sumn]

        set step [expr {[mean [window $time $node $c2 $c3]] - [mean [window $time $node $c0 $c1]]}]
        if {$step <= 0} {
            error "$sump:$sumn does not rise with the calibration charge"
        }
        set side [expr {2.0 * $charge / $step}]

        set levels {}
        set holds {}
        set charges {}
        foreach t0 $before t1 $after {
            lappend levels [value_at $time $input $t0]
            lappend holds [value_at $time $held $t0]
            set moved [expr {[value_at $time $node $t1] - [value_at $time $node $t0]}]
            lappend charges [expr {$side * $moved / $hold}]
        }
        lassign [line_fit $levels $holds] hold_offset hold_gain
        lassign [line_fit $levels $charges] offset gain
        if {$gain <= 0} {
            error "the charge of $spec does not follow the input"
        }
        set offset_lsb [expr {$offset / $element_lsb}]
        puts [format "%s: offset %.3f LSB, gain %.4f, hold offset %.3f mV, hold gain %.4f" \
            $spec $offset_lsb $gain [expr {$hold_offset * 1e3}] $hold_gain]
        if {$first} {
            set figures [list $offset_lsb $gain [expr {$hold_offset * 1e3}] $hold_gain]
            set first 0
        }
    }
    lassign $figures offset_lsb gain hold_offset_mv hold_gain
    puts [format "hold_ff = %.2f" [expr {$hold * 1e15}]]
    puts [format "cell_offset_lsb = %.4f" $offset_lsb]
    puts [format "cell_gain = %.5f" $gain]
    puts [format "hold_offset_mv = %.4f" $hold_offset_mv]
    puts [format "hold_gain = %.5f" $hold_gain]
}

if {[catch {main $argv} message]} {
    fail $message
}
