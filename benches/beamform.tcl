#!/usr/bin/env tclsh
# usage: tclsh benches/beamform.tcl (a signoff command bench; needs SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR)
#
# The whole core on transistors with its cosimulated logic, on the stimulus of
# benches/beamform.sp, and the real-number model on the same stimulus with its parameters
# from block simulations at this run's corner. The transistors run once for both.

proc fail {message} {
    puts stderr "beamform: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this as a signoff command bench"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)

# figures that a step printed as "name = value", passed on as they are
proc pass_figures {text} {
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$name is printed as '$value', not a number"
            }
            puts "$name = $value"
            incr count
        }
    }
    return $count
}

# transistors
set handle [open [file join $root benches beamform.sp] r]
set text [read $handle]
close $handle
set start [string first "\n" $text]
if {$start < 0 || ![string match "*\n.control*" $text]} {
    fail "benches/beamform.sp does not have a title line and a .control block"
}
set netlist [string map [list {$ROOT} $root] [string range $text $start+1 end]]

set deck [file join $folder beamform_core.sp]
set handle [open $deck w]
puts $handle "beamform: the core on transistors"
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include $env(SIGNOFF_NETLIST)"
puts $handle $netlist
close $handle

cd $folder
set status [catch {exec ngspice -b $deck 2>@1} log]
set handle [open [file join $folder core.log] w]
puts $handle $log
close $handle
if {$status} {
    fail "ngspice failed on $deck; see [file join $folder core.log]"
}
if {[regexp -line {^.*(failed|Error|Unable to open|mismatched XSPICE).*$} $log line]} {
    fail "the transistor run reported '[string trim $line]'; see [file join $folder core.log]"
}
if {[pass_figures $log] == 0} {
    fail "the transistor run printed no figure; see [file join $folder core.log]"
}
cd $root

# fit of offset and gain
if {[catch {exec tclsh [file join $root benches beamform_fit.tcl] \
        [file join $folder conversions.txt] 2>@1} fit]} {
    fail "the fit failed: $fit"
}
set handle [open [file join $folder fit.log] w]
puts $handle $fit
close $handle
pass_figures $fit

# gate stress of one boot gate of each kind
set instances {
    xcore.xbank0.xcell0.xtrackp xcore.xbank0.xcell0.xreadp xcore.xreset.xsetp
    xcore.xdac.xplate6p.xpar xcore.xdac.xplate5p.xpar xcore.xdac.xplate4p.xpar
    xcore.xdac.xplate3p.xpar xcore.xdac.xplate2p.xpar xcore.xdac.xplate1p.xpar
    xcore.xdac.xplate0p.xpar
}
if {[catch {exec tclsh [file join $root benches core_stress.tcl] \
        [file join $folder beamform_stress.raw] $deck $env(SIGNOFF_NETLIST) \
        [file join $root analog mb_delay_bank.spice] [file join $root analog mb_core.spice] \
        --instance {*}$instances 2>@1} stress]} {
    fail "the stress check failed: $stress"
}
set handle [open [file join $folder stress.log] w]
puts $handle $stress
close $handle
pass_figures $stress

# The model on the same stimulus and sample instants, with its parameters from block
# simulations at this run's corner. The model has no mismatch, so a mismatch sample ends here.
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    puts "model: not run in mismatch sample $env(SIGNOFF_SEED), because the model has no mismatch"
    exit 0
}
source [file join $root benches lib model_run.tcl]
if {[catch {model_run::beamform_codes $root $folder} model_codes]} {
    fail $model_codes
}
if {[catch {model_run::rms_difference [file join $folder conversions.txt] $model_codes} rms]} {
    fail $rms
}

# both code sequences, side by side
set handle [open [file join $folder conversions.txt] r]
set lines [lrange [split [string trim [read $handle]] "\n"] 1 end]
close $handle
set table [open [file join $folder model_codes.txt] w]
puts $table "conversion code"
puts [format "%10s %6s %11s %6s %10s" conversion ideal transistors model difference]
foreach line $lines {
    lassign $line conversion code valid sum_volts
    set model [dict get $model_codes $conversion]
    puts $table "$conversion $model"
    puts [format "%10d %6.1f %11d %6d %10d" $conversion [expr {128 + $sum_volts / 18.75e-3}] \
        $code $model [expr {$code - $model}]]
}
close $table
puts [format "model_rms_lsb = %.4f" $rms]
