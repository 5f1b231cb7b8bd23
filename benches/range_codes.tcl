#!/usr/bin/env tclsh

proc is_number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

proc code_value {text line} {
    if {![regexp {^\d+(\.0*)?$} $text] || $text > 255} {
        error "not a code from 0 to 255 in: $line"
    }
    return [expr {int($text)}]
}

# The last decision compares the residue that is left after bit 0, and bit 0 is one code, so
# the residue over bit 0's own step places the input between the transition levels of its
# code. The result is the input in codes from mid-scale: code - 127 - last decision + residue.
proc input_codes {code before decision line} {
    set bit0_step [expr {abs($decision - $before)}]
    if {$bit0_step == 0} {
        error "bit 0 made no step in: $line"
    }
    set residue [expr {$decision / $bit0_step}]
    if {abs($residue) > 1.5} {
        error "residue of [format %.2f $residue] codes, so the conversion did not converge: $line"
    }
    return [expr {$code - 127 - ($code & 1) + $residue}]
}

# lines "step_points N", "step_point LEVEL_MV CODE BEFORE DECISION" (element level as
# differential mV, node volts before bit 0 and at the last decision), "quiet_points N"
# and "quiet_code CODE"
proc read_codes {path} {
    set file [open $path r]
    set text [read $file]
    close $file

    set counts [dict create]
    set points {}
    set quiet {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            step_points - quiet_points {
                if {[llength $fields] != 2 || ![regexp {^\d+$} [lindex $fields 1]]} {
                    error "not a count: $line"
                }
                if {[dict exists $counts [lindex $fields 0]]} {
                    error "count printed twice: $line"
                }
                dict set counts [lindex $fields 0] [lindex $fields 1]
            }
            step_point {
                if {[llength $fields] != 5} {
                    error "not a step point: $line"
                }
                lassign $fields - level code before decision
                foreach value [list $level $before $decision] {
                    if {![is_number $value]} {
                        error "not a number in: $line"
                    }
                }
                set code [code_value $code $line]
                if {$code == 0 || $code == 255} {
                    error "code $code is at an end of the range in: $line"
                }
                lappend points [list $level $code [input_codes $code $before $decision $line]]
            }
            quiet_code {
                if {[llength $fields] != 2} {
                    error "not a quiet code: $line"
                }
                lappend quiet [code_value [lindex $fields 1] $line]
            }
        }
    }

    foreach {name found} [list step_points [llength $points] quiet_points [llength $quiet]] {
        if {![dict exists $counts $name]} {
            error "no $name line"
        }
        if {[dict get $counts $name] != $found} {
            error "$name says [dict get $counts $name], found $found"
        }
    }
    if {[llength $quiet] == 0} {
        error "no quiet code"
    }
    return [list $points $quiet]
}

# least-squares line through (x, y); returns the slope and the largest residual
proc line_fit {pairs} {
    set count [llength $pairs]
    set x_sum 0.0
    set y_sum 0.0
    foreach pair $pairs {
        lassign $pair x y
        set x_sum [expr {$x_sum + $x}]
        set y_sum [expr {$y_sum + $y}]
    }
    set x_mean [expr {$x_sum / $count}]
    set y_mean [expr {$y_sum / $count}]

    set spread 0.0
    set product 0.0
    foreach pair $pairs {
        lassign $pair x y
        set spread [expr {$spread + ($x - $x_mean) ** 2}]
        set product [expr {$product + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$spread == 0 || $product == 0} {
        error "the step points give no slope"
    }
    set slope [expr {$product / $spread}]

    set residual 0.0
    foreach pair $pairs {
        lassign $pair x y
        set distance [expr {abs($y - $y_mean - $slope * ($x - $x_mean))}]
        if {$distance > $residual} {
            set residual $distance
        }
    }
    return [list $slope $residual]
}

# The step is the inverse slope of the input in codes against the level. The whole codes
# alone give a coarse step, printed for comparison.
proc code_step {points} {
    set fine {}
    set coarse {}
    foreach point $points {
        lassign $point level code input
        lappend fine [list $level $input]
        lappend coarse [list $level $code]
    }
    lassign [line_fit $fine] slope residual
    if {$residual > 0.5} {
        error "the inputs in codes lie up to [format %.2f $residual] codes off their line"
    }
    lassign [line_fit $coarse] coarse_slope
    return [list [expr {1.0 / $slope}] $residual [expr {1.0 / $coarse_slope}]]
}

proc quiet_distance {codes} {
    set worst 0
    foreach code $codes {
        set distance [expr {abs($code - 128)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: range_codes.tcl RUN_LOG (or set SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {
        lassign [read_codes $log] points quiet
        lassign [code_step $points] step residual coarse
        set distance [quiet_distance $quiet]
    } message]} {
        puts stderr "range_codes: $message"
        exit 1
    }
    puts [format "step fit over %d points, largest residual %.4f codes, whole codes alone give %.4f mV" \
        [llength $points] $residual $coarse]
    puts [format "code_step_mv = %.6g" $step]
    puts [format "quiet_code_distance = %d" $distance]
}
