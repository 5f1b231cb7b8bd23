# The real-number model over many phases of the beamform deck's stimulus, scored as the
# transistor bench is scored: the ideal aligned sum at each cell's own sample instant, and the
# fit of benches/beamform_fit.tcl.

source [file join [file dirname [info script]] model_run.tcl]

namespace eval model_sweep {
    # Untrimmed offset sigma of the extracted comparator at typical over 40 mismatch samples,
    # from the comparator_offset row of the CI run of signoff/mitral_beam.toml.
    variable offset_sigma_v 1.82e-3

    # sigma multiples of the comparator offset, each added to the characterised offset
    variable offsets {minus3 -3 zero 0 plus3 3}

    variable phases {}
    for {set phase 0} {$phase < 360} {incr phase 10} {
        lappend phases $phase
    }
    unset phase
}

proc model_sweep::fail {message} {
    error "model sweep: $message"
}

# a finite number; Tcl takes nan and inf for doubles
proc model_sweep::is_number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

# the model bench with mb_sample_probe beside it
proc model_sweep::build {root folder} {
    set sources [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
    if {[llength $sources] == 0} {
        fail "no model sources in [file join $root model]"
    }
    lappend sources [file join $root rtl mb_sar_ctrl.sv] [file join $root benches model mb_beam_bench.sv] \
        [file join $root benches model mb_sample_probe.sv]

    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the kit's cell models can't be found"
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] {*}$sources]

    set program [file join $folder mb_beam_sweep.vvp]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s mb_beam_bench -s mb_sample_probe \
            -o $program {*}$sources 2>@1} log]} {
        fail "iverilog failed:\n$log"
    }
    return $program
}

# falls that mb_sample_probe wrote: a dict of resets {time ...} and track {line {time ...}}
proc model_sweep::read_samples {path} {
    if {![file readable $path]} {
        fail "no sample instants in $path"
    }
    set handle [open $path r]
    set lines {}
    foreach line [split [string trim [read $handle]] "\n"] {
        if {![string match "#*" $line]} {
            lappend lines $line
        }
    }
    close $handle
    if {[lindex $lines 0] ne "event line time_ns"} {
        fail "$path does not start with the header 'event line time_ns'"
    }
    set samples [dict create resets {} track {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3 || ![is_number [lindex $line 2]]} {
            fail "unreadable line in $path: '$line'"
        }
        lassign $line event number time
        if {$event eq "reset" && $number eq "-"} {
            dict lappend samples resets [expr {$time * 1e-9}]
        } elseif {$event eq "track" && [string is integer -strict $number] && $number >= 0 && $number < 12} {
            dict update samples track track {
                dict lappend track $number [expr {$time * 1e-9}]
            }
        } else {
            fail "unreadable line in $path: '$line'"
        }
    }
    return $samples
}

# Ideal aligned sum in volts for each scored conversion, as the .control of benches/beamform.sp
# takes it: element k of conversion n is sampled in period n - (2 - k), on trk line
# 4 k + (period mod 4), at that line's first fall after 1 ns before the period's start, which
# is the period'th fall of sum_rst. Returns conversion -> volts.
proc model_sweep::ideal_sums {samples settings} {
    set pi [expr {acos(-1)}]
    set frequency [dict get $settings frequency_hz]
    set amplitude [dict get $settings amplitude_v]
    set phase [expr {[dict get $settings phase_deg] * $pi / 180}]
    set lag [expr {[dict get $settings lag_ns] * 1e-9}]
    set first [dict get $settings first]
    set resets [dict get $samples resets]
    set tracks [dict get $samples track]

    set sums [dict create]
    for {set conversion $first} {$conversion < $first + [dict get $settings conversions]} {incr conversion} {
        set total 0.0
        for {set element 0} {$element < 3} {incr element} {
            set period [expr {$conversion - (2 - $element)}]
            if {$period < 1 || $period > [llength $resets]} {
                fail "conversion $conversion needs the start of period $period, and sum_rst fell [llength $resets] times"
            }
            set line [expr {4 * $element + $period % 4}]
            set window [expr {[lindex $resets $period-1] - 1e-9}]
            set instant ""
            if {[dict exists $tracks $line]} {
                foreach time [dict get $tracks $line] {
                    if {$time >= $window} {
                        set instant $time
                        break
                    }
                }
            }
            if {$instant eq ""} {
                fail "trk$line does not fall after period $period starts, for conversion $conversion"
            }
            set angle [expr {2 * $pi * $frequency * ($instant - $element * $lag) + $phase}]
            set total [expr {$total + 2 * $amplitude * sin($angle)}]
        }
        dict set sums $conversion $total
    }
    return $sums
}

# a conversions file as the transistor bench writes it, from the model's codes and sample instants
proc model_sweep::write_conversions {path codes_path samples_path settings} {
    set codes [model_run::read_codes $codes_path]
    set sums [ideal_sums [read_samples $samples_path] $settings]
    set handle [open $path w]
    puts $handle "conversion code valid sum_volts"
    dict for {conversion total} $sums {
        if {![dict exists $codes $conversion]} {
            close $handle
            fail "$codes_path has no conversion $conversion"
        }
        lassign [dict get $codes $conversion] code valid
        puts $handle [format "%d %d %d %.9g" $conversion $code $valid $total]
    }
    close $handle
}

# worst code error after the fit of benches/beamform_fit.tcl
proc model_sweep::fit_error {root conversions_path} {
    if {[catch {exec tclsh [file join $root benches beamform_fit.tcl] $conversions_path 2>@1} output]} {
        fail "the fit failed on $conversions_path: $output"
    }
    if {![regexp -line {^error_lsb = (\S+)$} $output -> error] || ![is_number $error]} {
        fail "the fit printed no error_lsb for $conversions_path"
    }
    return $error
}

# the {phase error} pair with the largest error, the first of equals
proc model_sweep::worst {results} {
    if {[llength $results] == 0} {
        fail "no result to pick the worst of"
    }
    set worst {}
    foreach pair $results {
        if {[llength $pair] != 2 || ![is_number [lindex $pair 0]] || ![is_number [lindex $pair 1]]} {
            fail "'$pair' is not a phase and an error"
        }
        if {$worst eq "" || [lindex $pair 1] > [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

# Every phase at every offset, from the characterised parameters (a dict of name
# {value source}). Returns offset name -> {{phase error} ...}.
proc model_sweep::sweep {root folder parameters} {
    variable offset_sigma_v
    variable offsets
    variable phases

    file mkdir $folder
    set program [build $root $folder]
    set measured [lindex [dict get $parameters comparator_offset_v] 0]
    set results [dict create]
    foreach {name multiple} $offsets {
        set offset [expr {$measured + $multiple * $offset_sigma_v}]
        dict set parameters comparator_offset_v [list $offset \
            [format "characterised offset %+d sigma of %.2f mV" $multiple [expr {$offset_sigma_v * 1e3}]]]
        set parameters_path [file join $folder offset_$name.params]
        model_characterise::write_parameters $parameters_path $parameters

        foreach phase $phases {
            set settings $model_run::beamform
            dict set settings phase_deg $phase
            set stem [file join $folder ${name}_$phase]
            dict set settings samples $stem.samples
            model_run::run $program $parameters_path $stem.codes $settings
            write_conversions $stem.conversions $stem.codes $stem.samples [dict remove $settings samples]
            dict lappend results $name [list $phase [fit_error $root $stem.conversions]]
        }
    }
    return $results
}
