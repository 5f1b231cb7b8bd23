# Largest gate-to-channel voltage, and largest voltage between any two terminals, of any
# device of chosen subcircuit instances of a transient, each instance named by its path
# from the deck's top level.
#
#   tclsh benches/core_stress.tcl RAW NETLIST... --instance PATH...
#
# Every node of every device of each instance must be in the raw file. Prints two lines per
# instance and the largest figures, also as fractions of v(vdd).

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice_raw.tcl]
source [file join $here lib gate_stress.tcl]

proc fail {message} {
    puts stderr "core_stress: $message"
    exit 1
}

# model and port map of the instance at a dotted path
proc resolve {subckts top path} {
    set body $top
    set prefix ""
    set map {}
    foreach name [split $path .] {
        set found ""
        foreach card $body {
            if {[lindex [regexp -inline -all {\S+} $card] 0] eq $name} {
                set found $card
                break
            }
        }
        if {$found eq "" || [string index $name 0] ne "x"} {
            error "no instance $name on the path $path"
        }
        lassign [netlist::instance $found] -> nodes model
        if {![dict exists $subckts $model]} {
            error "$path: $name uses $model, which is not a subcircuit of the netlist"
        }
        set ports [dict get $subckts $model ports]
        if {[llength $ports] != [llength $nodes]} {
            error "$path: $name connects [llength $nodes] nodes to $model, which has [llength $ports]"
        }
        set inner {}
        foreach port $ports node $nodes {
            dict set inner $port [gate_stress::vector $node $prefix $map]
        }
        set map $inner
        set prefix [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set body [dict get $subckts $model body]
    }
    return [list $model $map]
}

proc main {arguments} {
    set instances {}
    set files {}
    set target files
    foreach argument $arguments {
        if {$argument eq "--instance"} {
            set target instances
        } else {
            lappend $target $argument
        }
    }
    if {[llength $files] < 2 || [llength $instances] == 0} {
        error "give the raw file, the netlists and --instance with at least one path"
    }

    set raw [spice_raw::load [lindex $files 0]]
    set cards [netlist::cards [lrange $files 1 end]]
    set subckts [netlist::subckts $cards]
    set top [netlist::top $cards]
    set supply [tcl::mathfunc::max {*}[gate_stress::trace $raw v(vdd)]]
    if {$supply <= 0} {
        error "v(vdd) is not positive"
    }

    set worst -1.0
    set worst_channel -1.0
    foreach path [string tolower $instances] {
        lassign [resolve $subckts $top $path] model map
        set devices [gate_stress::devices $subckts $model $path $map]
        lassign [gate_stress::worst $raw $devices] channel device at
        puts [format "%s: gate to channel %.4f V on %s at %.3f ns" $path $channel $device [expr {$at * 1e9}]]
        lassign [gate_stress::terminal_worst $raw $devices] volts device at nodes
        puts [format "%s: any two terminals %.4f V on %s, %s to %s, at %.3f ns" \
            $path $volts $device {*}$nodes [expr {$at * 1e9}]]
        if {$volts > $worst} {
            set worst $volts
        }
        if {$channel > $worst_channel} {
            set worst_channel $channel
        }
    }
    puts [format "boot_vgc_max_v = %.4f" $worst_channel]
    puts [format "boot_vgc_over_vdd = %.4f" [expr {$worst_channel / $supply}]]
    puts [format "boot_stress_max_v = %.4f" $worst]
    puts [format "boot_stress_over_vdd = %.4f" [expr {$worst / $supply}]]
}

if {[catch {main $argv} message]} {
    fail $message
}
