package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sensitivity_rank]

# threshold sigmas worked by hand from the kit's mismatch terms: a 0.42 x 0.15 um nfet
# 13.39 mV times a geometry factor of 4.141, a 4 x 0.15 um pfet 7.560 mV, a 0.84 x 0.15 um
# nfet 9.468 mV times 2.570
set dis [expr {2.0 * 3.356e-3 / sqrt(0.42 * 0.15) * 1.41867 * 1.54833 * 1.88788}]
set mp [expr {1.0 * 5.856e-3 / sqrt(4 * 0.15)}]
set in [expr {3.0 * 3.356e-3 / sqrt(0.84 * 0.15) * 1.41867 * 1.25667 * 1.44344}]

proc rank {name args} {
    global root cases
    set status [catch {exec tclsh [file join $root benches sensitivity_rank.tcl] {*}$args \
        [file join $cases $name.txt] 2>@1} output]
    set figure ""
    regexp -line {^offset_estimate_lsb = (\S+)$} $output -> figure
    set top ""
    regexp -line {^(\S+)\s+[np]fet} [join [lrange [split $output "\n"] 1 end] "\n"] -> top
    return [list $status $figure $top]
}

test cell_only {the cell's two devices, counted on both sides} -body {
    lassign [rank worst_first --within xcell.] status figure top
    list $status [expr {abs($figure - sqrt(2 * ($dis ** 2 + $mp ** 2))) < 2e-4}] $top
} -result {0 1 xcell.xtrackp.xdis}

test all_devices {every device when no prefix is given} -body {
    lassign [rank worst_first] status figure
    list $status [expr {abs($figure - sqrt(2 * ($dis ** 2 + $mp ** 2 + $in ** 2))) < 2e-4}]
} -result {0 1}

test order {the same devices listed the other way round rank the same} -body {
    lassign [rank worst_last --within xcell.] status figure top
    list $status [expr {abs($figure - sqrt(2 * ($dis ** 2 + $mp ** 2))) < 2e-4}] $top
} -result {0 1 xcell.xtrackp.xdis}

test no_match {a prefix that no device has fails} -body {
    lindex [rank worst_first --within xnone.] 0
} -result 1

foreach name {short_line unknown_type no_header not_a_number absent} {
    test refuse-$name "a damaged or missing file fails: $name" -body {
        lrange [rank $name] 0 1
    } -result {1 {}}
}

cleanupTests
