#!/usr/bin/env tclsh
# usage: tclsh benches/noise.tcl (a signoff command bench; needs SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR)
#
# An estimate, because ngspice has no periodic noise analysis: the comparator's .noise
# result, referred to the element inputs through the node's capacitance at the last
# decision, is added in power to the kT/C noise frozen on the hold capacitors, the CDAC
# plates and the summing node.

set elements 3
source [file join [file dirname [info script]] lib noise_budget.tcl]

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this as a signoff command bench"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

# summing-node common mode, from a row's at = {common_mode = ...}, else the bottom of its
# planned range at the decisions, as in the comparator's own decks
set common_mode 0.75
if {[info exists env(SIGNOFF_COMMON_MODE)]} {
    set common_mode $env(SIGNOFF_COMMON_MODE)
    if {![string is double -strict $common_mode] || $common_mode <= 0.0} {
        fail "common mode '$common_mode' is not a voltage"
    }
}

# read a figure that a deck printed as "name = value"
proc figure_of {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value]
            || ![string is double -strict $value]} {
        fail "the run did not print $name"
    }
    return $value
}

proc run_deck {name body} {
    global env folder
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "$name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        fail "ngspice failed on $deck:\n[string range $log end-2000 end]"
    }
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    return $log
}

# comparator
set handle [open [file join $root benches comparator_noise.sp] r]
set body [join [lrange [split [read $handle] "\n"] 1 end] "\n"]
close $handle
if {![regsub -line {^\.param common_mode=\S+$} $body ".param common_mode=$common_mode" body]} {
    fail "benches/comparator_noise.sp has no common_mode parameter"
}
set log [run_deck comparator $body]
set comparator_volts [expr {[figure_of $log comparator_noise_uv] * 1e-6}]

# summing-node capacitance in three states, in one deck so that the core is expanded once:
# all switches open, three cells read (cells 0, 4 and 8), and those three cells read with
# every CDAC bit connected; the read and bit lines follow two sources that alter switches
set log [run_deck node_capacitance [string map [list ROOT $root NODE $common_mode] {
.include ROOT/analog/mb_delay_bank.spice
.include ROOT/analog/mb_core.spice
vsupply vdd 0 {vdd}
vlow low 0 0
vcm cm 0 0.9
vrefp vrefp 0 1.35
vrefn vrefn 0 0.45
vread read 0 0
vbits bits 0 0
iprobe 0 xcore.sump dc 0 ac 1
vnode node 0 NODE
vnoden xcore.sumn 0 dc NODE
rbias xcore.sump node 1g
xcore cm cm cm cm cm cm vrefp vrefn node low
+ low low low low low low low low low low low low
+ read low low low read low low low read low low low
+ low low bits bits bits bits bits bits bits low low low low low low low
+ low cmp vdd 0 mb_core
.control
set num_threads=1
op
* a control variable, because each analysis starts a plot of its own vectors
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 1e6 1e6
let node_open_ff = 1e15 / (2 * pi * 1e6 * abs(v(xcore.sump)))
print node_open_ff
alter vread dc = $supply
ac lin 1 1e6 1e6
let node_read_ff = 1e15 / (2 * pi * 1e6 * abs(v(xcore.sump)))
print node_read_ff
alter vbits dc = $supply
ac lin 1 1e6 1e6
let node_connected_ff = 1e15 / (2 * pi * 1e6 * abs(v(xcore.sump)))
print node_connected_ff
.endc
.end
}]]
set node [expr {[figure_of $log node_open_ff] * 1e-15}]
set read [expr {[figure_of $log node_read_ff] * 1e-15}]
set total [expr {[figure_of $log node_connected_ff] * 1e-15}]
set hold [expr {($read - $node) / $elements}]
set plates [expr {$total - $read}]
if {$hold <= 0.0 || $plates <= 0.0} {
    fail "node capacitances do not grow as cells and bits connect: [list $node $read $total]"
}

if {[catch {noise_budget $kelvin $hold $plates $node $total $comparator_volts} budget]} {
    fail $budget
}

puts [format "common_mode_v = %.3f" $common_mode]
puts [format "hold_ff = %.1f" [expr {$hold * 1e15}]]
puts [format "node_open_ff = %.1f" [expr {$node * 1e15}]]
puts [format "node_total_ff = %.1f" [expr {$total * 1e15}]]
puts [format "comparator_noise_uv = %.1f" [expr {$comparator_volts * 1e6}]]
puts [format "ktc_lsb = %.4f" [dict get $budget ktc_lsb]]
puts [format "comparator_lsb = %.4f" [dict get $budget comparator_lsb]]
puts [format "input_noise_lsb = %.4f" [dict get $budget total_lsb]]
