# Netlist reading and the largest gate-to-channel voltage of kit MOSFETs in a transient.

namespace eval netlist {}
namespace eval gate_stress {
    variable mosfets {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
    variable passives {sky130_fd_pr__cap_mim_m3_1}
}

# cards of a deck or library, with comments dropped and continuations joined
proc netlist::cards {paths} {
    set cards {}
    foreach path $paths {
        if {![file readable $path]} {
            error "$path: no such netlist"
        }
        set channel [open $path r]
        set lines [split [read $channel] "\n"]
        close $channel
        foreach line $lines {
            set line [string tolower [string trim $line]]
            regsub {\s+(\$|;).*$} $line {} line
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {[llength $cards] == 0} {
                    error "$path: continuation without a card"
                }
                lset cards end "[lindex $cards end] [string range $line 1 end]"
                continue
            }
            lappend cards $line
        }
    }
    return $cards
}

# name -> {ports body} for every .subckt
proc netlist::subckts {cards} {
    set result {}
    set current ""
    foreach card $cards {
        set fields [regexp -inline -all {\S+} $card]
        switch -- [lindex $fields 0] {
            .subckt {
                set ports {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] >= 0} break
                    lappend ports $field
                }
                set current [lindex $fields 1]
                dict set result $current [dict create ports $ports body {}]
            }
            .ends {
                set current ""
            }
            default {
                if {$current ne ""} {
                    dict with result $current {
                        lappend body $card
                    }
                }
            }
        }
    }
    return $result
}

# cards outside every .subckt
proc netlist::top {cards} {
    set result {}
    set inside 0
    foreach card $cards {
        set keyword [lindex [regexp -inline -all {\S+} $card] 0]
        if {$keyword eq ".subckt"} {
            set inside 1
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {!$inside} {
            lappend result $card
        }
    }
    return $result
}

# {name nodes model} of an x card; the model is the last field before the parameters
proc netlist::instance {card} {
    set fields [regexp -inline -all {\S+} $card]
    set end [llength $fields]
    for {set i 1} {$i < [llength $fields]} {incr i} {
        if {[string first = [lindex $fields $i]] >= 0} {
            set end $i
            break
        }
    }
    if {$end < 3} {
        error "instance card without nodes: $card"
    }
    return [list [lindex $fields 0] [lrange $fields 1 [expr {$end - 2}]] [lindex $fields [expr {$end - 1}]]]
}

# vector name of a node seen from inside an instance path
proc gate_stress::vector {node path ports} {
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    if {$path eq ""} {
        return "v($node)"
    }
    return "v($path.$node)"
}

# every kit MOSFET below an instance as {path gate drain source bulk}, vectors resolved
proc gate_stress::devices {subckts model path ports} {
    variable mosfets
    variable passives
    if {![dict exists $subckts $model]} {
        error "no subcircuit $model in the netlist"
    }
    set result {}
    foreach card [dict get $subckts $model body] {
        set kind [string index $card 0]
        if {$kind in {c r v i l}} {
            continue
        }
        if {$kind ne "x"} {
            error "$model: element kind '$kind' is not read: $card"
        }
        lassign [netlist::instance $card] name nodes inner
        set here [expr {$path eq "" ? $name : "$path.$name"}]
        if {$inner in $mosfets} {
            if {[llength $nodes] != 4} {
                error "$model: $name has [llength $nodes] nodes"
            }
            lassign $nodes drain gate source bulk
            lappend result [list $here [vector $gate $path $ports] [vector $drain $path $ports] \
                [vector $source $path $ports] [vector $bulk $path $ports]]
        } elseif {$inner in $passives} {
            continue
        } else {
            if {![dict exists $subckts $inner]} {
                error "$model: $name uses $inner, which is neither a kit device nor a subcircuit"
            }
            set innerPorts [dict get $subckts $inner ports]
            if {[llength $innerPorts] != [llength $nodes]} {
                error "$model: $name connects [llength $nodes] nodes to $inner, which has [llength $innerPorts]"
            }
            set map {}
            foreach port $innerPorts node $nodes {
                dict set map $port [vector $node $path $ports]
            }
            lappend result {*}[devices $subckts $inner $here $map]
        }
    }
    return $result
}

proc gate_stress::trace {raw vector} {
    if {$vector eq "0"} {
        return [lrepeat [dict get $raw points] 0.0]
    }
    return [spice_raw::column $raw $vector]
}

# {volts device time} of the largest |vg - vs| or |vg - vd| over devices and time
proc gate_stress::worst {raw devices} {
    if {[llength $devices] == 0} {
        error "no MOSFET to judge"
    }
    set time [spice_raw::column $raw time]
    set best [list -1.0 "" 0.0]
    foreach device $devices {
        lassign $device name gate drain source
        set vg [trace $raw $gate]
        foreach other [list [trace $raw $drain] [trace $raw $source]] {
            foreach g $vg o $other t $time {
                set stress [expr {abs($g - $o)}]
                if {$stress > [lindex $best 0]} {
                    set best [list $stress $name $t]
                }
            }
        }
    }
    return $best
}

# {volts device time nodes} of the largest voltage between any two terminals of any device,
# each pair of nodes computed once
proc gate_stress::terminal_worst {raw devices} {
    if {[llength $devices] == 0} {
        error "no MOSFET to judge"
    }
    set time [spice_raw::column $raw time]
    set owner {}
    foreach device $devices {
        set nodes [lrange $device 1 4]
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set pair [lsort [list [lindex $nodes $i] [lindex $nodes $j]]]
                if {[lindex $pair 0] ne [lindex $pair 1] && ![dict exists $owner $pair]} {
                    dict set owner $pair [lindex $device 0]
                }
            }
        }
    }
    set traces {}
    set best [list -1.0 "" 0.0 {}]
    dict for {pair name} $owner {
        foreach node $pair {
            if {![dict exists $traces $node]} {
                dict set traces $node [trace $raw $node]
            }
        }
        set index 0
        foreach x [dict get $traces [lindex $pair 0]] y [dict get $traces [lindex $pair 1]] {
            set stress [expr {abs($x - $y)}]
            if {$stress > [lindex $best 0]} {
                set best [list $stress $name [lindex $time $index] $pair]
            }
            incr index
        }
    }
    return $best
}
