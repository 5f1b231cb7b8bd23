package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model_offset_sweep]
source [file join $root benches lib model_sweep.tcl]

set folder [file join $root build tests model_offset_sweep]
file mkdir $folder

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# beamform's stimulus at 9 degrees
set settings $model_run::beamform
dict set settings phase_deg 9

# In aligned.samples every sample of conversion n falls 25 ns into period n - 2 + k for
# element k, so all three see 2 x 0.36 V sin(36 (n - 2) + 9 + 9 degrees), together 2.16 V
# at conversion 4, 2.16 cos 36 = 1.747 V at 5, and 2.16 sin 162 = 0.667 V at 6. A swapped
# lag gives 0.36 V at 4, a shift of one sample 1.747 V, and a factor of 2 4.32 or 1.08 V.
test ideal-sum {the aligned sum at known sample instants} -body {
    set sums [model_sweep::ideal_sums [model_sweep::read_samples [file join $cases aligned.samples]] $settings]
    list [dict size $sums] \
        [near [dict get $sums 4] 2.16 1e-9] \
        [near [dict get $sums 5] 1.7474767 1e-6] \
        [near [dict get $sums 6] 0.6674767 1e-6] \
        [near [dict get $sums 9] -2.16 1e-9] \
        [near [dict get $sums 19] -2.16 1e-9]
} -result {16 1 1 1 1 1}

test ideal-sum-phase {the phase setting moves the sum} -body {
    set shifted $settings
    dict set shifted phase_deg 99
    set sums [model_sweep::ideal_sums [model_sweep::read_samples [file join $cases aligned.samples]] $shifted]
    near [dict get $sums 4] 0.0 1e-9
} -result 1

test early-end {a conversion whose cell never stops tracking fails} -body {
    model_sweep::ideal_sums [model_sweep::read_samples [file join $cases early_end.samples]] $settings
} -returnCodes error -match glob -result "*trk9 does not fall after period 17 starts, for conversion 17*"

test samples-garbled {a garbled line of sample instants fails} -body {
    model_sweep::read_samples [file join $cases garbled.samples]
} -returnCodes error -match glob -result "*unreadable line*track 3 1025.0 extra*"

test samples-missing {a missing file of sample instants fails} -body {
    model_sweep::read_samples [file join $cases no_such.samples]
} -returnCodes error -match glob -result "*no sample instants*"

test conversions {codes and sums make a file that the beamform fit reads} -body {
    set path [file join $folder aligned.conversions]
    model_sweep::write_conversions $path [file join $cases aligned.codes] \
        [file join $cases aligned.samples] $settings
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set error [model_sweep::fit_error $root $path]
    list [lindex $lines 0] [lindex $lines 1] [llength $lines] [expr {$error >= 0 && $error < 0.5}]
} -result {{conversion code valid sum_volts} {4 243 1 2.16} 17 1}

test codes-missing {a missing codes file fails} -body {
    model_sweep::write_conversions [file join $folder missing.conversions] [file join $cases no_such.codes] \
        [file join $cases aligned.samples] $settings
} -returnCodes error -match glob -result "*no codes in*"

test codes-garbled {a garbled codes file fails} -body {
    model_sweep::write_conversions [file join $folder garbled.conversions] [file join $cases garbled.codes] \
        [file join $cases aligned.samples] $settings
} -returnCodes error -match glob -result "*unreadable line*8 1o5 1*"

test codes-short {a codes file without the last conversion fails} -body {
    model_sweep::write_conversions [file join $folder short.conversions] [file join $cases short.codes] \
        [file join $cases aligned.samples] $settings
} -returnCodes error -match glob -result "*has no conversion 19*"

test fit-missing {a conversions file that the fit cannot read fails} -body {
    model_sweep::fit_error $root [file join $folder no_such.conversions]
} -returnCodes error -match glob -result "*the fit failed*cannot read*"

test worst-rising {the largest error is picked when it comes late} -body {
    model_sweep::worst {{0 0.21} {10 0.35} {20 0.74}}
} -result {20 0.74}

test worst-falling {the largest error is picked when it comes first} -body {
    model_sweep::worst {{20 0.74} {10 0.35} {0 0.21}}
} -result {20 0.74}

test worst-middle {the largest error is picked between smaller ones} -body {
    model_sweep::worst {{0 0.5} {10 1.25} {20 0.5}}
} -result {10 1.25}

test worst-equal {of equal errors the first phase is kept} -body {
    model_sweep::worst {{30 0.6} {40 0.6}}
} -result {30 0.6}

test worst-empty {no result is an error} -body {
    model_sweep::worst {}
} -returnCodes error -match glob -result "*no result*"

test worst-garbled {a result that is not a number fails} -body {
    model_sweep::worst {{0 0.2} {10 nan}}
} -returnCodes error -match glob -result "*'10 nan' is not a phase and an error*"

cleanupTests
