#!/usr/bin/env tclsh

proc is_number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# lines "glitch PATTERN WIDTH_NS BIT SETTLE BEFORE PROBE FINAL", node volts
proc read_stages {path} {
    set file [open $path r]
    set text [read $file]
    close $file

    set stages [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^glitch\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "not a stage line: $line"
        }
        lassign $fields - pattern width bit settle before probe final
        foreach value [lrange $fields 1 end] {
            if {![is_number $value]} {
                error "not a number in: $line"
            }
        }
        if {$pattern ni {0 1} || ![regexp {^[0-6]$} $bit]} {
            error "unknown pattern or bit in: $line"
        }
        set width [format %.3f $width]
        if {[dict exists $stages $pattern $width $bit]} {
            error "pattern $pattern, width $width ns, bit $bit printed twice"
        }
        dict set stages $pattern $width $bit [list $settle $before $probe $final]
    }

    foreach pattern {0 1} {
        if {![dict exists $stages $pattern 0.000]} {
            error "pattern $pattern has no run without a pulse"
        }
        if {[dict size [dict get $stages $pattern]] < 2} {
            error "pattern $pattern has no run with a pulse"
        }
        dict for {width bits} [dict get $stages $pattern] {
            for {set bit 0} {$bit < 7} {incr bit} {
                if {![dict exists $bits $bit]} {
                    error "pattern $pattern, width $width ns: bit $bit missing"
                }
            }
        }
    }
    return $stages
}

# Bits connect from 6 down. One lsb is an eighth of the probe step at that stage, taken from
# the run without a pulse. A pulse's charge stays on the node, so each bit's own move is the
# change in the runs' difference since the bit before. A settled bit gives the same node
# before the probe and after it, so a switch that still conducts weakly shows there too.
proc glitch_figures {stages} {
    set worst_move 0.0
    set worst_move_at {}
    set worst_settling 0.0
    set worst_settling_at {}

    foreach pattern {0 1} {
        set reference [dict get $stages $pattern 0.000]
        set lsb [dict create]
        for {set bit 6} {$bit >= 0} {incr bit -1} {
            lassign [dict get $reference $bit] settle before probe final
            set step [expr {($probe - $before) / 8.0}]
            if {$step <= 0} {
                error "pattern $pattern, bit $bit: probe step $step is not positive"
            }
            dict set lsb $bit $step
            set settling [expr {max(abs($settle - $final), abs($before - $final)) / $step}]
            if {$settling > $worst_settling || $worst_settling_at eq {}} {
                set worst_settling $settling
                set worst_settling_at [list $pattern $bit]
            }
        }

        dict for {width bits} [dict get $stages $pattern] {
            if {$width == 0} {
                continue
            }
            set previous 0.0
            for {set bit 6} {$bit >= 0} {incr bit -1} {
                set final [lindex [dict get $bits $bit] 3]
                set final_reference [lindex [dict get $reference $bit] 3]
                set total [expr {($final - $final_reference) / [dict get $lsb $bit]}]
                set move [expr {$total - $previous}]
                set previous $total
                if {abs($move) > abs($worst_move) || $worst_move_at eq {}} {
                    set worst_move $move
                    set worst_move_at [list $pattern $width $bit]
                }
            }
        }
    }
    return [list $worst_move $worst_move_at $worst_settling $worst_settling_at]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: cdac_glitch.tcl RUN_LOG (or set SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {glitch_figures [read_stages $log]} figures]} {
        puts stderr "cdac_glitch: $figures"
        exit 1
    }
    lassign $figures move move_at settling settling_at
    lassign $move_at pattern width bit
    puts [format "worst move: %.5g lsb, pattern %d, %s ns pulse before bit %d" $move $pattern $width $bit]
    lassign $settling_at pattern bit
    puts [format "worst settling: pattern %d, bit %d" $pattern $bit]
    puts [format "glitch_move_lsb = %.5g" [expr {abs($move)}]]
    puts [format "settling_lsb = %.5g" $settling]
}
