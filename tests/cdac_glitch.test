package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches cdac_glitch.tcl]
set cases [file join $root tests cases cdac_glitch]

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

proc signed_move {output} {
    if {![regexp -line {^worst move: (\S+) lsb, pattern (\d), (\S+) ns pulse before bit (\d)$} \
            $output -> move pattern width bit]} {
        return missing
    }
    return [list [format %.4f $move] $pattern $width $bit]
}

proc near {value expected} {
    expr {$value ne "missing" && abs($value - $expected) < 1e-4}
}

test clean {no pulse moves the node and every bit has settled} -body {
    lassign [post clean] code output
    list $code [near [figure $output glitch_move_lsb] 0] [near [figure $output settling_lsb] 0]
} -result {0 1 1}

test one-move {a pulse before bit 2 moves it alone, and the later bits keep the charge} -body {
    lassign [post one_move] code output
    list $code [near [figure $output glitch_move_lsb] 0.3] [signed_move $output]
} -result {0 1 {0.3000 0 0.200 2}}

test large-move-first {the larger move comes first and is negative} -body {
    lassign [post large_move_first] code output
    list $code [near [figure $output glitch_move_lsb] 0.4] [signed_move $output]
} -result {0 1 {-0.4000 1 0.100 5}}

test large-move-second {the larger move comes second and is negative} -body {
    lassign [post large_move_second] code output
    list $code [near [figure $output glitch_move_lsb] 0.4] [signed_move $output]
} -result {0 1 {-0.4000 0 0.300 1}}

test settling-high-first {the worse settling is in pattern 0} -body {
    lassign [post settling_high_first] code output
    list $code [near [figure $output settling_lsb] 0.07] [near [figure $output glitch_move_lsb] 0]
} -result {0 1 1}

test settling-high-second {the worse settling is in pattern 1 and negative} -body {
    lassign [post settling_high_second] code output
    list $code [near [figure $output settling_lsb] 0.09] [near [figure $output glitch_move_lsb] 0]
} -result {0 1 1}

test drift-before-probe {a bit still moving before its probe counts as unsettled} -body {
    lassign [post drift_before_probe] code output
    list $code [near [figure $output settling_lsb] 0.06] [near [figure $output glitch_move_lsb] 0]
} -result {0 1 1}

foreach name {missing_bit no_reference reference_only garbled duplicate_line short_line flat_probe
        empty no_such_file} {
    test fails-on-$name "a bad log must fail and print no figure" -body {
        lassign [post $name] code output
        list $code [figure $output glitch_move_lsb] [figure $output settling_lsb]
    } -result {1 missing missing}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
