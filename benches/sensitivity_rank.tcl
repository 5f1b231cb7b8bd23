# Ranks devices by the held-charge offset that their own threshold mismatch gives.
#
#   tclsh benches/sensitivity_rank.tcl ?--within PREFIX? FILE
#
# FILE has the header 'device type w l lsb_per_volt' and a line per device, with w and l in
# metres and the offset moved per volt of threshold shift in element LSB. The threshold
# sigma is the kit's own mismatch term for one device of mult 1: A / sqrt(w l) with w and l
# in um, A 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, the nfet's scaled by the
# kit's geometry factor. Each line is sensitivity times sigma. Every device was shifted on
# one side only, so each instance's estimate counts it twice; the figure is the estimate
# over the devices whose path starts with PREFIX (all of them by default).

proc fail {message} {
    puts stderr "sensitivity_rank: $message"
    exit 1
}

proc sigma {type w l} {
    set area [expr {sqrt($w * $l)}]
    switch -- $type {
        nfet {
            set factor [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
            return [expr {3.356e-3 / $area * $factor}]
        }
        pfet {
            return [expr {5.856e-3 / $area}]
        }
    }
    error "unknown device type '$type'"
}

proc main {arguments} {
    set within ""
    if {[lindex $arguments 0] eq "--within"} {
        set arguments [lassign $arguments -> within]
    }
    if {[llength $arguments] != 1} {
        error "give the sensitivity file"
    }
    set path [lindex $arguments 0]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[string trim [lindex $lines 0]] ne "device type w l lsb_per_volt"} {
        error "$path does not start with the header 'device type w l lsb_per_volt'"
    }

    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 5} {
            error "unreadable line in $path: '$line'"
        }
        lassign $line device type w l slope
        foreach value [list $w $l $slope] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "unreadable line in $path: '$line'"
            }
        }
        if {$w <= 0 || $l <= 0} {
            error "$device has no size"
        }
        set volts [sigma $type [expr {$w * 1e6}] [expr {$l * 1e6}]]
        lappend rows [list $device $type [expr {$w * 1e6}] [expr {$l * 1e6}] $slope $volts [expr {abs($slope) * $volts}]]
    }
    if {[llength $rows] == 0} {
        error "$path lists no device"
    }

    set variance 0.0
    set counted 0
    set instances {}
    puts [format "%-28s %4s %6s %6s %12s %9s %10s" device type w_um l_um lsb_per_mv sigma_mv lsb]
    foreach row [lsort -real -decreasing -index 6 $rows] {
        lassign $row device type w l slope volts product
        puts [format "%-28s %4s %6.2f %6.2f %12.5f %9.2f %10.4f" $device $type $w $l [expr {$slope * 1e-3}] [expr {$volts * 1e3}] $product]
        set instance [join [lrange [split $device .] 0 end-1] .]
        if {![dict exists $instances $instance]} {
            dict set instances $instance 0.0
        }
        dict set instances $instance [expr {[dict get $instances $instance] + 2 * $product ** 2}]
        if {[string match "$within*" $device]} {
            set variance [expr {$variance + 2 * $product ** 2}]
            incr counted
        }
    }
    if {$counted == 0} {
        error "no device path starts with '$within'"
    }
    dict for {instance sum} $instances {
        puts [format "%s: %.4f LSB sigma" $instance [expr {sqrt($sum)}]]
    }
    puts [format "offset_estimate_lsb = %.4f" [expr {sqrt($variance)}]]
}

if {[catch {main $argv} message]} {
    fail $message
}
