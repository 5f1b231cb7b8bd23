package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches beamform_fit.tcl]
set cases [file join $root tests cases beamform_fit]

proc run_fit {name} {
    global script cases
    set status [catch {exec tclsh $script [file join $cases $name.txt] 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc near {value expected} {
    expr {$value ne "" && abs($value - $expected) <= 1e-3}
}

# Ideal sums run from -7.5 to 7.5 code steps, so the fit's mean is 0 and its spread 340.
# Errors e_a at -0.5 and e_b at +0.5 leave residuals given by the hat matrix, which is
# independent of how the script solves its fit.
set h_same [expr {1.0 / 16 + 0.25 / 340.0}]
set h_cross [expr {1.0 / 16 - 0.25 / 340.0}]
proc residual {e_a e_b} {
    global h_same h_cross
    set r_a [expr {$e_a * (1 - $h_same) - $h_cross * $e_b}]
    set r_b [expr {$e_b * (1 - $h_same) - $h_cross * $e_a}]
    return [expr {max(abs($r_a), abs($r_b))}]
}
proc slope {e_a e_b} {
    return [expr {1.0 + 0.5 * ($e_b - $e_a) / 340.0}]
}

proc figures {name} {
    lassign [run_fit $name] status output
    if {$status != 0} {
        return "failed: $output"
    }
    return [list [figure $output error_lsb] [figure $output code_gain]]
}

proc matches {name error gain} {
    lassign [figures $name] measured_error measured_gain
    expr {[near $measured_error $error] && [near $measured_gain $gain]}
}

test exact {codes built from the exact sum fit with no error} -body {
    matches exact 0.0 1.0
} -result 1

test off-by-two {one code off by 2 keeps 15/16 of it after the fit} -body {
    matches off_by_two [residual 2 0] [slope 2 0]
} -result 1

test worst-small-first {the larger of two errors is found when it comes second} -body {
    matches two_outliers_small_first [residual 1 3] [slope 1 3]
} -result 1

test worst-large-first {the larger of two errors is found when it comes first} -body {
    matches two_outliers_large_first [residual 3 1] [slope 3 1]
} -result 1

test worst-negative {a larger negative error beats a smaller positive one} -body {
    matches negative_outlier [residual -3 1] [slope -3 1]
} -result 1

test double-gain {twice the code step shows as a gain of 2, not as an error} -body {
    matches double_gain 0.0 2.0
} -result 1

proc pattern {name} {
    lassign [run_fit $name] status output
    regexp -line {^mean error by conversion mod 4 \(0 1 2 3\): (.*)$} $output -> means
    list $status [figure $output pattern_lsb] $means
}

test pattern-low-first {a cell pattern of +2 -4 +2 0 is found whole, worst in group 1} -body {
    pattern pattern_low_first
} -result {0 4.0000 {+2.000 -4.000 +2.000 +0.000}}

test pattern-high-first {the same pattern turned by one conversion, worst in group 2} -body {
    pattern pattern_high_first
} -result {0 4.0000 {+0.000 +2.000 -4.000 +2.000}}

test pattern-none {codes of the exact sum have no pattern} -body {
    lindex [pattern exact] 1
} -result 0.0000

foreach {name pattern} {
    inverted *not\ positive*
    one_invalid *no\ valid\ code*
    fifteen_rows *15\ conversions*
    garbled *unreadable\ line*
    no_header *header*
    no_such_record *cannot\ read*
} {
    test refuse-$name "a damaged record fails with a message: $name" -body {
        lassign [run_fit $name] status output
        list $status [string match $pattern $output] [figure $output error_lsb]
    } -result {1 1 {}}
}

cleanupTests
