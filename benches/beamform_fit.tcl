#!/usr/bin/env tclsh
# usage: tclsh benches/beamform_fit.tcl ?conversions.txt?
# Without an argument it reads conversions.txt in $SIGNOFF_DIR, as a signoff post script.

set element_lsb 6.25e-3
set elements 3
set expected_rows 16

proc fail {message} {
    puts stderr "beamform_fit: $message"
    exit 1
}

if {$argc == 1} {
    set path [lindex $argv 0]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) conversions.txt]
} else {
    fail "give the conversions file, or run as a post script with SIGNOFF_DIR set"
}
if {![file readable $path]} {
    fail "cannot read $path"
}

# read
set handle [open $path r]
set lines {}
foreach line [split [string trim [read $handle]] "\n"] {
    if {![string match "#*" $line]} {
        lappend lines $line
    }
}
close $handle

if {[lindex $lines 0] ne "conversion code valid sum_volts"} {
    fail "$path does not start with the header 'conversion code valid sum_volts'"
}
set conversions {}
set codes {}
set sums {}
foreach line [lrange $lines 1 end] {
    if {[llength $line] != 4} {
        fail "unreadable line in $path: '$line'"
    }
    lassign $line conversion code valid sum_volts
    foreach value [list $conversion $code $valid $sum_volts] {
        if {![string is double -strict $value]} {
            fail "unreadable line in $path: '$line'"
        }
    }
    if {$valid != 1} {
        fail "conversion $conversion has no valid code"
    }
    if {$code != int($code) || $code < 0 || $code > 255} {
        fail "conversion $conversion has code $code, not an 8-bit code"
    }
    lappend conversions $conversion
    lappend codes $code
    lappend sums [expr {$sum_volts / ($elements * $element_lsb)}]
}
if {[llength $codes] != $expected_rows} {
    fail "$path holds [llength $codes] conversions, not $expected_rows"
}

# least-squares offset and gain
set count [llength $codes]
set mean_ideal 0.0
set mean_code 0.0
foreach ideal $sums code $codes {
    set mean_ideal [expr {$mean_ideal + $ideal / $count}]
    set mean_code [expr {$mean_code + double($code) / $count}]
}
set spread 0.0
set covariance 0.0
foreach ideal $sums code $codes {
    set spread [expr {$spread + ($ideal - $mean_ideal) ** 2}]
    set covariance [expr {$covariance + ($ideal - $mean_ideal) * ($code - $mean_code)}]
}
if {$spread == 0.0} {
    fail "the ideal sum does not change over the record, so no gain can be fitted"
}
set gain [expr {$covariance / $spread}]
set offset [expr {$mean_code - $gain * $mean_ideal}]
if {$gain <= 0.0} {
    fail "fitted gain [format %.4f $gain] is not positive, so the codes do not follow the input"
}

# worst error after the fit
set worst 0.0
set groups [dict create 0 {} 1 {} 2 {} 3 {}]
puts [format "%10s %6s %10s %10s %8s" conversion code ideal fitted error]
foreach conversion $conversions ideal $sums code $codes {
    set fitted [expr {$offset + $gain * $ideal}]
    set error [expr {$code - $fitted}]
    if {abs($error) > $worst} {
        set worst [expr {abs($error)}]
    }
    dict lappend groups [expr {int($conversion) % 4}] $error
    puts [format "%10d %6d %10.3f %10.3f %8.3f" $conversion $code [expr {128 + $ideal}] $fitted $error]
}

# The cells repeat every four conversions, so a cell's own offset shows as the mean error
# of the conversions that share a residue mod 4.
set pattern 0.0
set means {}
foreach residue {0 1 2 3} {
    set errors [dict get $groups $residue]
    if {[llength $errors] == 0} {
        fail "no conversion is $residue mod 4"
    }
    set mean [expr {[tcl::mathop::+ {*}$errors] / double([llength $errors])}]
    lappend means [format %+.3f $mean]
    if {abs($mean) > $pattern} {
        set pattern [expr {abs($mean)}]
    }
}
puts "mean error by conversion mod 4 (0 1 2 3): $means"

puts [format "error_lsb = %.4f" $worst]
puts [format "code_gain = %.4f" $gain]
puts [format "code_offset = %.3f" [expr {$offset - 128}]]
puts [format "pattern_lsb = %.4f" $pattern]
