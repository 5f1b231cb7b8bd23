package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib raw_writer.tcl]
set work [makeDirectory cell_charge]

set charge 11e-15
set hold 127e-15
set side 500e-15
set before {39e-9 139e-9 239e-9}
set after {115e-9 215e-9 315e-9}
set levels {-0.3 0.0 0.3}

# 0 to 425 ns in 1 ns steps
proc timebase {} {
    set time {}
    for {set i 0} {$i <= 425} {incr i} {
        lappend time [expr {$i * 1e-9}]
    }
    return $time
}

# a trace that holds values[k] from starts[k] on
proc staircase {starts values} {
    lmap t [timebase] {
        set value [lindex $values 0]
        foreach start $starts level $values {
            if {$t >= $start - 1e-12} {
                set value $level
            }
        }
        set value
    }
}

# one cell: input, hold node and summing node for offset in LSB, charge gain, hold offset
# in volts and hold gain; the node is reset to 1 mV before each read and takes the
# calibration charge at 385 ns
proc cell {k offset gain hold_offset hold_gain} {
    global charge hold side levels
    set holds {}
    set nodes {}
    foreach x $levels {
        lappend holds [expr {$hold_offset + $hold_gain * $x}]
        lappend nodes 1e-3 [expr {1e-3 + $hold * ($gain * $x + $offset * 6.25e-3) / $side}]
    }
    set last [lindex $nodes end]
    set calibrated [expr {$last + 2 * $charge / $side}]
    set node [staircase {0 40e-9 130e-9 140e-9 230e-9 240e-9 385e-9} [concat $nodes $calibrated]]
    set input [staircase {0 90e-9 190e-9 290e-9} {-0.3 0.0 0.3 0.0}]
    set held [staircase {0 90e-9 190e-9} $holds]
    return [list \
        v(sp) [lmap v $input {expr {0.9 + $v / 2}}] v(sn) [lmap v $input {expr {0.9 - $v / 2}}] \
        v(hp$k) [lmap v $held {expr {0.9 + $v / 2}}] v(hn$k) [lmap v $held {expr {0.9 - $v / 2}}] \
        v(sump$k) [lmap v $node {expr {0.9 + $v / 2}}] v(sumn$k) [lmap v $node {expr {0.9 - $v / 2}}]]
}

proc case {name cells {reference_step ""}} {
    global work charge hold
    if {$reference_step eq ""} {
        set reference_step [expr {$charge / $hold}]
    }
    set names {time v(reference)}
    set columns [list [timebase] [staircase {0 385e-9} [list 0.9 [expr {0.9 + $reference_step}]]]]
    foreach spec $cells {
        foreach {name trace} [cell {*}$spec] {
            if {$name ni $names} {
                lappend names $name
                lappend columns $trace
            }
        }
    }
    set path [file join $work $name.raw]
    raw_writer::write $path $names $columns
    return $path
}

proc measure {raw cells {extra {}}} {
    global root before after charge
    set specs [lmap k $cells {string cat "v(sp):v(sn):v(hp$k):v(hn$k):v(sump$k):v(sumn$k)"}]
    set status [catch {exec tclsh [file join $root benches cell_charge.tcl] --charge $charge \
        --before $before --after $after --calibrate {370e-9 379e-9 400e-9 419e-9} \
        --reference v(reference) {*}$extra $raw {*}$specs 2>@1} output]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc rounded {figures} {
    lmap name {hold_ff cell_offset_lsb cell_gain hold_offset_mv hold_gain} {
        format %.3f [dict get $figures $name]
    }
}

test known_answer {a cell 0.5 LSB high with gain 1.6, its hold node 2 mV high with gain 0.99} -body {
    lassign [measure [case known {{0 0.5 1.6 2e-3 0.99}}] 0] status figures
    list $status [rounded $figures]
} -result {0 {127.000 0.500 1.600 2.000 0.990}}

test negative_offset {offsets below zero keep their sign} -body {
    lassign [measure [case negative {{0 -0.75 1.55 -3e-3 1.01}}] 0] status figures
    list $status [rounded $figures]
} -result {0 {127.000 -0.750 1.550 -3.000 1.010}}

test first_cell {the first cell listed gives the figures, in either order} -body {
    set raw [case two {{0 0.5 1.6 2e-3 0.99} {1 -0.25 1.62 1e-3 0.98}}]
    lassign [measure $raw {0 1}] status_a figures_a output
    lassign [measure $raw {1 0}] status_b figures_b
    list $status_a [rounded $figures_a] $status_b [rounded $figures_b] \
        [regexp -all -line {: offset .* LSB, gain} $output]
} -result {0 {127.000 0.500 1.600 2.000 0.990} 0 {127.000 -0.250 1.620 1.000 0.980} 2}

test reference_scale {a reference step half as large reads as twice the hold capacitance} -body {
    lassign [measure [case half_step {{0 0.5 1.6 2e-3 0.99}} [expr {$charge / $hold / 2}]] 0] status figures
    list $status [format %.1f [dict get $figures hold_ff]] [format %.3f [dict get $figures cell_offset_lsb]]
} -result {0 254.0 0.250}

test missing_vector {a cell whose hold node is not in the raw file fails} -body {
    set raw [case missing {{0 0.5 1.6 2e-3 0.99}}]
    lassign [measure $raw 3] status figures
    list $status [dict size $figures]
} -result {1 0}

test flat_reference {a reference array that does not rise fails} -body {
    lassign [measure [case flat {{0 0.5 1.6 2e-3 0.99}} 0.0] 0] status figures output
    list $status [dict size $figures] [string match *reference* $output]
} -result {1 0 1}

test garbled_times {a time that is not a number fails} -body {
    global root charge
    set raw [case garbled {{0 0.5 1.6 2e-3 0.99}}]
    set status [catch {exec tclsh [file join $root benches cell_charge.tcl] --charge $charge \
        --before {39e-9 1x9e-9 239e-9} --after {115e-9 215e-9 315e-9} \
        --calibrate {370e-9 379e-9 400e-9 419e-9} --reference v(reference) $raw \
        v(sp):v(sn):v(hp0):v(hn0):v(sump0):v(sumn0) 2>@1} output]
    list $status [string match *numbers* $output]
} -result {1 1}

test bad_spec {a cell given with five vectors fails} -body {
    global root charge
    set raw [case bad_spec {{0 0.5 1.6 2e-3 0.99}}]
    set status [catch {exec tclsh [file join $root benches cell_charge.tcl] --charge $charge \
        --before {39e-9 139e-9 239e-9} --after {115e-9 215e-9 315e-9} \
        --calibrate {370e-9 379e-9 400e-9 419e-9} --reference v(reference) $raw \
        v(sp):v(sn):v(hp0):v(hn0):v(sump0) 2>@1} output]
    list $status [string match *HOLDP* $output]
} -result {1 1}

test truncated {a raw file cut short fails} -body {
    global work
    set path [case whole {{0 0.5 1.6 2e-3 0.99}}]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set cut [file join $work truncated.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    lassign [measure $cut 0] status figures
    list $status [dict size $figures]
} -result {1 0}

test no_raw {a raw file that is not there fails} -body {
    global work
    lassign [measure [file join $work absent.raw] 0] status figures
    list $status [dict size $figures]
} -result {1 0}

cleanupTests
