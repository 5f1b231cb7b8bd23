#!/usr/bin/env tclsh
# usage: tclsh benches/power.tcl (a signoff command bench; needs SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR)
#
# Runs the core with its cosimulated logic on the beamform stimulus for seven sample
# periods and prints the analog supply and reference power over periods 3 to 5, each a
# whole conversion with three cells read. The reference power counts vrefp, vrefn and the
# common level vcm, each at its own voltage. The logic's own power comes from the routed
# netlist, so no total is printed here.

source [file join [file dirname [info script]] lib power_log.tcl]

proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this as a signoff command bench"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)

# the beamform netlist, shortened, with a control block of its own
set handle [open [file join $root benches beamform.sp] r]
set text [read $handle]
close $handle
set start [string first "\n" $text]
set stop [string first "\n.control" $text]
if {$start < 0 || $stop < 0 || ![string match "*\n.param tstop=*" $text]} {
    fail "benches/beamform.sp does not have the expected title, tstop and .control"
}
set netlist [string range $text $start+1 $stop]
regsub -line {^\.param tstop=.*$} $netlist {.param tstop=700n} netlist
set netlist [string map [list {$ROOT} $root] $netlist]

set deck [file join $folder power.sp]
set handle [open $deck w]
puts $handle "power: the core on the beamform stimulus, seven periods"
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include $env(SIGNOFF_NETLIST)"
puts $handle $netlist
puts $handle {.control
set num_threads=1
save v(vdd) v(sum_rst) i(vdd) i(vrefp) i(vrefn) i(vcm)
run
let half = v(vdd)[0] / 2
meas tran window_start when v(sum_rst)=$&half fall=3
meas tran window_stop when v(sum_rst)=$&half fall=6
meas tran supply_current avg i(vdd) from=$&window_start to=$&window_stop
meas tran refp_current avg i(vrefp) from=$&window_start to=$&window_stop
meas tran refn_current avg i(vrefn) from=$&window_start to=$&window_stop
meas tran cm_current avg i(vcm) from=$&window_start to=$&window_stop
let supply_power = -supply_current * v(vdd)[0] * 1e6
let reference_power = (abs(refp_current) * 1.35 + abs(refn_current) * 0.45 + abs(cm_current) * 0.9) * 1e6
echo "supply_microwatts $&supply_power"
echo "reference_microwatts $&reference_power"
.endc
.end}
close $handle

if {[catch {exec ngspice -b $deck 2>@1} log]} {
    fail "ngspice failed on $deck:\n[string range $log end-2000 end]"
}
set handle [open [file join $folder power.log] w]
puts $handle $log
close $handle
if {[catch {read_power $log} power]} {
    fail "$power; see [file join $folder power.log]"
}

puts [format "supply_uw = %.1f" [dict get $power supply]]
puts [format "reference_uw = %.2f" [dict get $power reference]]
puts [format "analog_uw = %.1f" [dict get $power analog]]
