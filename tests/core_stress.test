package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib raw_writer.tcl]
set cases [file join $root tests cases core_stress]
set work [makeDirectory core_stress]

proc flat {value} {
    return [lrepeat 21 $value]
}

proc spike {index value} {
    set trace [flat 0.0]
    lset trace $index $value
    return $trace
}

# 0 to 2 ns; a at 0.5 V, the middle node at 0.6 V, b at 0.7 V, on low
proc case {name first second {drop ""}} {
    global work
    set time {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend time [expr {$i * 1e-10}]
    }
    set names {time v(vdd) v(a) v(b) v(on) v(xtop.mid) v(xtop.xfirst.gate) v(xtop.xsecond.gate)}
    set columns [list $time [flat 1.8] [flat 0.5] [flat 0.7] [flat 0.0] [flat 0.6] $first $second]
    if {$drop ne ""} {
        set index [lsearch -exact $names $drop]
        set names [lreplace $names $index $index]
        set columns [lreplace $columns $index $index]
    }
    set path [file join $work $name.raw]
    raw_writer::write $path $names $columns
    return $path
}

proc measure {raw instances} {
    global root cases
    set status [catch {exec tclsh [file join $root benches core_stress.tcl] $raw \
        [file join $cases deck.sp] [file join $cases cell.spice] --instance {*}$instances 2>@1} output]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

test known_answer {a 2.3 V gate over the bulk at vss in the first switch gives 2.3 V, 1.2778 vdd} -body {
    lassign [measure [case known [spike 4 2.3] [spike 9 1.0]] {xtop.xfirst xtop.xsecond}] status figures output
    list $status [dict get $figures boot_stress_max_v] [dict get $figures boot_stress_over_vdd] \
        [dict get $figures boot_vgc_max_v] [dict get $figures boot_vgc_over_vdd] \
        [regexp -line {^xtop.xsecond: any two terminals 1.8000 V} $output]
} -result {0 2.3000 1.2778 1.8000 1.0000 1}

test worst_last {the same spike in the second switch is found there} -body {
    lassign [measure [case last [spike 9 1.0] [spike 4 2.3]] {xtop.xfirst xtop.xsecond}] status figures output
    list $status [dict get $figures boot_stress_max_v] [regexp -line {^xtop.xsecond: any two terminals 2.3000 V} $output]
} -result {0 2.3000 1}

test below_ground {a gate pulled to -1.6 V stands 2.3 V under b at 0.7 V, gate to channel too} -body {
    lassign [measure [case below [flat 0.0] [spike 3 -1.6]] {xtop.xsecond}] status figures
    list $status [dict get $figures boot_stress_max_v] [dict get $figures boot_vgc_max_v]
} -result {0 2.3000 2.3000}

test chosen_only {a spike in an instance that is not asked for is not counted} -body {
    lassign [measure [case chosen [spike 4 2.3] [flat 0.0]] {xtop.xsecond}] status figures
    list $status [dict get $figures boot_stress_max_v]
} -result {0 1.8000}

test missing_vector {an instance node missing from the raw file fails} -body {
    lassign [measure [case missing [flat 0.0] [flat 0.0] v(xtop.xsecond.gate)] {xtop.xfirst xtop.xsecond}] status figures
    list $status [dict size $figures]
} -result {1 0}

test unknown_path {a path that names no instance fails} -body {
    lassign [measure [case unknown [flat 0.0] [flat 0.0]] {xtop.xthird}] status figures output
    list $status [dict size $figures] [string match *xthird* $output]
} -result {1 0 1}

test no_instance {a run without --instance fails} -body {
    global root cases
    set raw [case none [flat 0.0] [flat 0.0]]
    list [catch {exec tclsh [file join $root benches core_stress.tcl] $raw \
        [file join $cases deck.sp] [file join $cases cell.spice] 2>@1}]
} -result 1

cleanupTests
