# On-resistance of every mb_boot_gate of the deck over a settled window, and the largest
# gate-to-channel voltage and the largest voltage between any two terminals of any of its
# devices over the whole transient, the latter also as a fraction of v(vdd).
#
#   tclsh benches/boot_gate_ron.tcl --from T0 --to T1 RAW NETLIST...
#
# Each switch carries its test current through a 0 V meter source whose positive node is
# terminal b. Any missing vector, unsettled window or non-positive resistance is an error.

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice_raw.tcl]
source [file join $here lib gate_stress.tcl]

proc fail {message} {
    puts stderr "boot_gate_ron: $message"
    exit 1
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "empty window"
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# samples of a trace inside [from, to)
proc window {time trace from to} {
    set result {}
    foreach t $time v $trace {
        if {$t >= $from && $t < $to} {
            lappend result $v
        }
    }
    return $result
}

proc meter_of {cards node} {
    set found {}
    foreach card $cards {
        set fields [regexp -inline -all {\S+} $card]
        if {[string index $card 0] ne "v" || [lindex $fields 1] ne $node} {
            continue
        }
        set value [lindex $fields end]
        if {[string is double -strict $value] && $value == 0} {
            lappend found [lindex $fields 0]
        }
    }
    if {[llength $found] != 1} {
        error "terminal b node $node needs exactly one 0 V meter source, found [llength $found]"
    }
    return [lindex $found 0]
}

proc resistance {raw time a b current from to} {
    set halfway [expr {($from + $to) / 2.0}]
    set values {}
    foreach {start end} [list $from $halfway $halfway $to] {
        set va [mean [window $time $a $start $end]]
        set vb [mean [window $time $b $start $end]]
        set i [mean [window $time $current $start $end]]
        # the meter current leaves b, so the switch carries -i from b to a
        if {abs($i) < 1e-7} {
            error "test current of [format %.3g $i] A is too small to measure"
        }
        lappend values [expr {($vb - $va) / (-$i)}]
    }
    lassign $values first second
    if {$first <= 0 || $second <= 0} {
        error "non-positive resistance [format %.4g $second] Ohm"
    }
    if {abs($first - $second) > 0.01 * $second} {
        error "not settled: [format %.4g $first] and [format %.4g $second] Ohm in the two halves"
    }
    return $second
}

proc main {arguments} {
    set cell mb_boot_gate
    set from ""
    set to ""
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --from { set arguments [lassign $arguments from] }
            --to { set arguments [lassign $arguments to] }
            --cell { set arguments [lassign $arguments cell] }
            default { lappend files $argument }
        }
    }
    if {![string is double -strict $from] || ![string is double -strict $to] || $to <= $from} {
        error "give the window as --from T0 --to T1 in seconds"
    }
    if {[llength $files] < 2} {
        error "give the raw file and the netlists"
    }

    set raw [spice_raw::load [lindex $files 0]]
    set cards [netlist::cards [lrange $files 1 end]]
    set subckts [netlist::subckts $cards]
    set top [netlist::top $cards]
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell"
    }
    set ports [dict get $subckts $cell ports]
    set time [spice_raw::column $raw time]
    if {[lindex $time end] < $to} {
        error "the transient ends at [lindex $time end] s, before the window"
    }

    set worstOhm -1.0
    set devices {}
    set count 0
    foreach card $top {
        if {[string index $card 0] ne "x"} {
            continue
        }
        lassign [netlist::instance $card] name nodes model
        if {$model ne $cell} {
            continue
        }
        incr count
        set map {}
        foreach port $ports node $nodes {
            dict set map $port [gate_stress::vector $node "" {}]
        }
        set a [gate_stress::trace $raw [dict get $map a]]
        set b [gate_stress::trace $raw [dict get $map b]]
        set meter [meter_of $top [lindex $nodes [lsearch -exact $ports b]]]
        set current [spice_raw::column $raw "i($meter)"]
        set ohm [resistance $raw $time $a $b $current $from $to]
        puts [format "%s at %.3f V: %.1f Ohm" $name [mean [window $time $a $from $to]] $ohm]
        if {$ohm > $worstOhm} {
            set worstOhm $ohm
        }
        lappend devices {*}[gate_stress::devices $subckts $cell $name $map]
    }
    if {$count == 0} {
        error "no instance of $cell in the deck"
    }
    lassign [gate_stress::worst $raw $devices] volts device at
    puts [format "largest gate-to-channel voltage on %s at %.3f ns" $device [expr {$at * 1e9}]]
    lassign [gate_stress::terminal_worst $raw $devices] stress stressed stress_at nodes
    set supply [tcl::mathfunc::max {*}[gate_stress::trace $raw v(vdd)]]
    if {$supply <= 0} {
        error "v(vdd) is not positive"
    }
    puts [format "largest voltage between two terminals on %s, %s to %s, at %.3f ns" \
        $stressed {*}$nodes [expr {$stress_at * 1e9}]]
    puts [format "ron_max_ohm = %.1f" $worstOhm]
    puts [format "vgc_max_v = %.4f" $volts]
    puts [format "vgc_over_vdd = %.4f" [expr {$volts / $supply}]]
    puts [format "stress_max_v = %.4f" $stress]
    puts [format "stress_over_vdd = %.4f" [expr {$stress / $supply}]]
}

if {[catch {main $argv} message]} {
    fail $message
}
