package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib raw_writer.tcl]
set cases [file join $root tests cases boot_gate_ron]
set work [makeDirectory boot_gate_ron]

# time 0 to 4 ns in 0.1 ns steps; the window is 2 ns to 4 ns
proc timebase {} {
    set time {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend time [expr {$i * 1e-10}]
    }
    return $time
}

proc flat {value} {
    return [lrepeat 41 $value]
}

# gate waveform at 0 V except one sample
proc spike {index value} {
    set trace [flat 0.0]
    lset trace $index $value
    return $trace
}

# switch k: a at 0.5 V, b above it by ohm times 10 uA, meter current -10 uA
proc switch_columns {ohms peaks {sign -1}} {
    set names {time v(vdd) v(on)}
    set columns [list [timebase] [flat 1.8] [flat 0.0]]
    set k 0
    foreach ohm $ohms peak $peaks {
        lappend names v(a$k) v(b$k) i(vmeter$k) v(xgate$k.gate)
        lappend columns [flat 0.5] [flat [expr {0.5 + $ohm * 1e-5}]] [flat [expr {$sign * 1e-5}]] $peak
        incr k
    }
    return [list $names $columns]
}

proc measure {raw {deck deck.sp}} {
    global root cases
    set script [file join $root benches boot_gate_ron.tcl]
    set status [catch {exec tclsh $script --from 2e-9 --to 4e-9 $raw \
        [file join $cases $deck] [file join $cases cell.spice] 2>@1} output]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc case {name ohms peaks {sign -1}} {
    global work
    lassign [switch_columns $ohms $peaks $sign] names columns
    set path [file join $work $name.raw]
    raw_writer::write $path $names $columns
    return $path
}

test known_answer {250 and 300 Ohm give 300, a 2.3 V gate spike over 0.5 V gives 1.8 V} -body {
    lassign [measure [case known {250 300} [list [spike 5 1.0] [spike 7 2.3]]]] status figures
    list $status [format %.1f [dict get $figures ron_max_ohm]] [format %.3f [dict get $figures vgc_max_v]]
} -result {0 300.0 1.800}

test worst_first {the worst switch and the worst gate come first} -body {
    lassign [measure [case first {410 120} [list [spike 9 2.7] [spike 3 1.1]]]] status figures
    list $status [format %.1f [dict get $figures ron_max_ohm]] [format %.3f [dict get $figures vgc_max_v]]
} -result {0 410.0 2.200}

test worst_last {the worst switch and the worst gate come last} -body {
    lassign [measure [case last {120 410} [list [spike 3 1.1] [spike 9 2.7]]]] status figures
    list $status [format %.1f [dict get $figures ron_max_ohm]] [format %.3f [dict get $figures vgc_max_v]]
} -result {0 410.0 2.200}

test negative_gate {a gate pulled below vss counts by its magnitude against b at 0.5025 V} -body {
    lassign [measure [case negative {250 250} [list [spike 5 -1.6] [spike 7 1.0]]]] status figures
    list $status [format %.3f [dict get $figures vgc_max_v]]
} -result {0 2.103}

proc stress {figures} {
    list [format %.3f [dict get $figures stress_max_v]] [format %.4f [dict get $figures stress_over_vdd]] \
        [format %.4f [dict get $figures vgc_over_vdd]]
}

test stress_known {a 2.3 V gate spike stands 2.3 V over the nfet's bulk at vss, 1.2778 vdd} -body {
    lassign [measure [case stress_known {250 300} [list [spike 5 1.0] [spike 7 2.3]]]] status figures
    list $status [stress $figures]
} -result {0 {2.300 1.2778 1.0000}}

test stress_order {the largest pair is found in the first and in the last switch} -body {
    lassign [measure [case stress_first {410 120} [list [spike 9 2.7] [spike 3 1.1]]]] status_a figures_a
    lassign [measure [case stress_last {120 410} [list [spike 3 1.1] [spike 9 2.7]]]] status_b figures_b
    list $status_a [stress $figures_a] $status_b [stress $figures_b]
} -result {0 {2.700 1.5000 1.2222} 0 {2.700 1.5000 1.2222}}

test stress_rails {with every gate quiet the largest pair is the supply itself} -body {
    lassign [measure [case quiet {250 300} [list [flat 0.0] [flat 0.0]]]] status figures
    list $status [stress $figures]
} -result {0 {1.800 1.0000 0.2794}}

test swapped_current {a meter current of the wrong sign fails} -body {
    lassign [measure [case swapped {250 300} [list [flat 0.0] [flat 0.0]] 1]] status figures output
    list $status [dict size $figures] [string match *non-positive* $output]
} -result {1 0 1}

test unsettled {a resistance that moves within the window fails} -body {
    global work
    lassign [switch_columns {250 250} [list [flat 0.0] [flat 0.0]]] names columns
    set b1 [lindex $columns 4]
    for {set i 30} {$i <= 40} {incr i} {
        lset b1 $i [expr {0.5 + 500 * 1e-5}]
    }
    lset columns 4 $b1
    set path [file join $work unsettled.raw]
    raw_writer::write $path $names $columns
    lassign [measure $path] status figures output
    list $status [dict size $figures] [string match "*not settled*" $output]
} -result {1 0 1}

test missing_vector {a raw file without a meter current fails} -body {
    global work
    lassign [switch_columns {250 250} [list [flat 0.0] [flat 0.0]]] names columns
    set drop [lsearch -exact $names i(vmeter1)]
    set path [file join $work missing.raw]
    raw_writer::write $path [lreplace $names $drop $drop] [lreplace $columns $drop $drop]
    lassign [measure $path] status figures
    list $status [dict size $figures]
} -result {1 0}

test truncated {a raw file cut short fails} -body {
    global work
    set path [case whole {250 250} [list [flat 0.0] [flat 0.0]]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set cut [file join $work truncated.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    lassign [measure $cut] status figures
    list $status [dict size $figures]
} -result {1 0}

test no_raw {a raw file that is not there fails} -body {
    global work
    lassign [measure [file join $work absent.raw]] status figures
    list $status [dict size $figures]
} -result {1 0}

test no_meter {a switch without a meter source fails} -body {
    lassign [measure [case nometer {250 250} [list [flat 0.0] [flat 0.0]]] no_meter.sp] status figures
    list $status [dict size $figures]
} -result {1 0}

cleanupTests
