package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches range_codes.tcl]
set cases [file join $root tests cases range_codes]

# runs the post script on one case; returns {exit_code output}
proc post {name} {
    global script cases
    set code [catch {exec tclsh $script [file join $cases $name.log] 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

# relative distance, in percent
proc off {value expected} {
    if {$value eq "missing"} {
        return missing
    }
    expr {abs($value / $expected - 1) * 100}
}

test step-6076 {an ideal converter of 6.076 mV a code} -body {
    lassign [post step_6076] code output
    list $code [expr {[off [figure $output code_step_mv] 6.076] < 0.005}] [figure $output quiet_code_distance]
} -result {0 1 0}

test full-scale-up {a full scale 0.2 % larger moves the step by 0.2 %} -body {
    set nominal [figure [lindex [post step_6076] 1] code_step_mv]
    lassign [post step_6076_up] code output
    set moved [expr {([figure $output code_step_mv] / $nominal - 1) * 100}]
    list $code [expr {abs($moved - 0.2) < 0.01}]
} -result {0 1}

test full-scale-down {a full scale 0.2 % smaller moves the step by -0.2 %} -body {
    set nominal [figure [lindex [post step_6076] 1] code_step_mv]
    lassign [post step_6076_down] code output
    set moved [expr {([figure $output code_step_mv] / $nominal - 1) * 100}]
    list $code [expr {abs($moved + 0.2) < 0.01}]
} -result {0 1}

test step-6250 {the nominal step with another offset} -body {
    lassign [post step_6250] code output
    list $code [expr {[off [figure $output code_step_mv] 6.25] < 0.005}]
} -result {0 1}

test step-double {twice the step} -body {
    lassign [post step_double] code output
    list $code [expr {[off [figure $output code_step_mv] 12.152] < 0.005}]
} -result {0 1}

test bit0-off {bit 0 appearing 3 % large costs little} -body {
    lassign [post bit0_off] code output
    list $code [expr {[off [figure $output code_step_mv] 6.076] < 0.02}]
} -result {0 1}

test inverted {codes falling with the level give a negative step} -body {
    lassign [post inverted] code output
    list $code [expr {[off [figure $output code_step_mv] -6.076] < 0.005}]
} -result {0 1}

test quiet-high-first {the farthest quiet code is above 128 and comes first} -body {
    lassign [post quiet_high_first] code output
    list $code [figure $output quiet_code_distance]
} -result {0 3}

test quiet-low-first {the farthest quiet code is below 128 and comes first} -body {
    lassign [post quiet_low_first] code output
    list $code [figure $output quiet_code_distance]
} -result {0 3}

test recorded-typical {the typical corner's recorded run} -body {
    lassign [post recorded_typical] code output
    list $code [expr {[off [figure $output code_step_mv] 6.09989] < 0.001}] [figure $output quiet_code_distance]
} -result {0 1 1}

foreach name {pinned missing_point garbled code_too_large no_quiet no_count flat_bit0 far_residue
        empty no_such_file} {
    test fails-on-$name "a bad log must fail and print no figure" -body {
        lassign [post $name] code output
        list $code [figure $output code_step_mv] [figure $output quiet_code_distance]
    } -result {1 missing missing}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
