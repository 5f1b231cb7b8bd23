#!/usr/bin/env tclsh
# usage: tclsh benches/power.tcl (a signoff command bench; needs SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR)
#
# Runs the core with its cosimulated logic on the beamform stimulus for seven sample
# periods and prints the analog supply and reference power over periods 3 to 5, each a
# whole conversion with three cells read. The reference power counts vrefp, vrefn and the
# common level vcm, each at its own voltage. The logic's power comes from OpenROAD on the
# routed netlist (make flow), with the activity of its own gate-level run.

source [file join [file dirname [info script]] lib power_log.tcl]

proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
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
puts $handle ".control"
puts $handle "shell ln -sf [file join $root build cosim mb_sar_cosim.vvp] mb_sar_cosim.vvp"
puts $handle {set num_threads=1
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

# in the run folder, where the deck links the logic
cd $folder
set status [catch {exec ngspice -b $deck 2>@1} log]
cd $root
if {$status} {
    fail "ngspice failed on $deck:\n[string range $log end-2000 end]"
}
set handle [open [file join $folder power.log] w]
puts $handle $log
close $handle
if {[regexp -line {^.*(Unable to open|mismatched XSPICE).*$} $log line]} {
    fail "the logic did not load: '[string trim $line]'; see [file join $folder power.log]"
}
if {[catch {read_power $log} power]} {
    fail "$power; see [file join $folder power.log]"
}

puts [format "supply_uw = %.1f" [dict get $power supply]]
puts [format "reference_uw = %.2f" [dict get $power reference]]
puts [format "analog_uw = %.1f" [dict get $power analog]]

# logic, routed, at the typical Liberty
set results [file join $root build flow results sky130hd mb_sar_ctrl base]
foreach name {6_final.odb 6_final.spef 6_final.v} {
    if {![file exists [file join $results $name]]} {
        fail "[file join $results $name] is missing; run make flow first"
    }
}
set session [file join $folder logic_power.tcl]
set handle [open $session w]
puts $handle [list set root $root]
puts $handle [list set results $results]
puts $handle [list set sdc [file join $root flow mb_sar_ctrl.sdc]]
puts $handle [list set typical_liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                                            sky130_fd_sc_hd__tt_025C_1v80.lib]]
puts $handle [list set folder $folder]
puts $handle [list set conversions 20]
puts $handle [list source [file join $root benches lib logic_power.tcl]]
close $handle

set status [catch {exec openroad -no_init -exit $session 2>@1} log]
set handle [open [file join $folder logic_power.log] w]
puts $handle $log
close $handle
if {$status || [regexp -line {^Error: } $log]} {
    fail "openroad failed on the logic's power; see [file join $folder logic_power.log]"
}
foreach name {activity power} {
    if {![file exists [file join $folder $name.txt]]} {
        fail "openroad wrote no $name.txt; see [file join $folder logic_power.log]"
    }
    set handle [open [file join $folder $name.txt] r]
    set report($name) [read $handle]
    close $handle
}
if {[catch {read_activity $report(activity)} message]} {
    fail $message
}
if {[catch {read_logic_power $report(power)} logic]} {
    fail $logic
}

puts [format "logic_uw = %.1f" [dict get $logic total]]
puts [format "logic_clock_uw = %.1f" [dict get $logic clock]]
puts [format "logic_sequential_uw = %.1f" [dict get $logic sequential]]
puts [format "logic_combinational_uw = %.1f" [dict get $logic combinational]]
puts [format "total_uw = %.1f" [expr {[dict get $power analog] + [dict get $logic total]}]]
