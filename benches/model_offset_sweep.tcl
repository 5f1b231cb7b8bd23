#!/usr/bin/env tclsh
# usage: tclsh benches/model_offset_sweep.tcl (a signoff command bench; needs SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR)
#
# The real-number model on the stimulus of benches/beamform.sp at 36 phases, with its
# parameters from block simulations at this run's corner and the comparator offset at the
# characterised value and 3 sigma either side of it. Noise is off, as in the beamform bench's
# comparison with the transistors.

proc fail {message} {
    puts stderr "model_offset_sweep: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this as a signoff command bench"
    }
}
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    fail "run in mismatch sample $env(SIGNOFF_SEED), but the model has no mismatch; run it with --samples 0"
}
set root [pwd]
set folder [file normalize $env(SIGNOFF_DIR)]
source [file join $root benches lib model_sweep.tcl]

# characterisation
if {[catch {model_characterise::characterise $root $folder} parameters]} {
    fail $parameters
}
foreach name {comparator_noise_v ktc_noise_v} {
    dict set parameters $name [list 0 "zero, as in the beamform bench's comparison with the transistors"]
}
model_characterise::print_parameters $parameters

# sweep
set began [clock milliseconds]
if {[catch {model_sweep::sweep $root [file join $folder sweep] $parameters} results]} {
    fail $results
}
puts [format "model offset sweep: %d runs took %.1f s" \
    [expr {[llength $model_sweep::phases] * [dict size $results]}] \
    [expr {([clock milliseconds] - $began) / 1000.0}]]

# error after the fit, by phase
set names [dict keys $results]
puts [format "%9s %10s %10s %10s" phase_deg {*}$names]
foreach phase $model_sweep::phases {
    set row [list $phase]
    foreach name $names {
        foreach pair [dict get $results $name] {
            if {[lindex $pair 0] == $phase} {
                lappend row [lindex $pair 1]
            }
        }
    }
    if {[llength $row] != [llength $names] + 1} {
        fail "phase $phase is missing at some offset"
    }
    puts [format "%9d %10.4f %10.4f %10.4f" {*}$row]
}

# worst by offset, and over all
set measured [lindex [dict get $parameters comparator_offset_v] 0]
puts [format "offset_sigma_mv = %.3f" [expr {$model_sweep::offset_sigma_v * 1e3}]]
set overall {}
foreach {name multiple} $model_sweep::offsets {
    if {[catch {model_sweep::worst [dict get $results $name]} worst]} {
        fail $worst
    }
    lassign $worst phase error
    puts [format "comparator_offset_mv_%s = %.4f" $name [expr {($measured + $multiple * $model_sweep::offset_sigma_v) * 1e3}]]
    puts [format "worst_error_lsb_%s = %.4f" $name $error]
    puts [format "worst_phase_deg_%s = %d" $name $phase]
    if {$overall eq "" || $error > [lindex $overall 2]} {
        set overall [list $multiple $phase $error]
    }
}
puts [format "worst_error_lsb = %.4f" [lindex $overall 2]]
puts [format "worst_phase_deg = %d" [lindex $overall 1]]
puts [format "worst_offset_sigma = %d" [lindex $overall 0]]
