package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root benches lib model_run.tcl]

set folder [file join $root build tests model]
file mkdir $folder
set program [model_run::build $root $folder]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ideal.params with some values replaced
proc parameters {name changes} {
    global root folder
    set handle [open [file join $root model ideal.params] r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set path [file join $folder $name.params]
    set handle [open $path w]
    foreach line $lines {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        puts $handle $line
    }
    close $handle
    return $path
}

proc beamform_codes {path {name codes}} {
    global program folder
    set codes [file join $folder $name.txt]
    model_run::run $program $path $codes $model_run::beamform
    set result {}
    dict for {conversion pair} [model_run::read_codes $codes] {
        lappend result [lindex $pair 0]
    }
    return $result
}

# The beamform stimulus sums to 3 x 0.72 V sin(w t + 20 deg) at the instant where element 0's
# cell stops tracking for conversion n: c0 fall of period n - 2 plus the control
# delay and half an edge, less the ideal cells' 10 ps time constant.
proc ideal_codes {step} {
    set codes {}
    for {set conversion 4} {$conversion < 20} {incr conversion} {
        set time [expr {(45.05 + $model_characterise::control_delay * 1e9 + 100 * ($conversion - 2) - 0.01) * 1e-9}]
        set sum [expr {3 * 0.72 * sin(2 * acos(-1) * 1e6 * $time + 20 * acos(-1) / 180)}]
        lappend codes [expr {max(0, min(255, 128 + int(floor($sum / $step))))}]
    }
    return $codes
}

test ideal {the ideal model converts the beamform stimulus to the ideal codes} -body {
    expr {[beamform_codes [file join $root model ideal.params]] eq [ideal_codes 0.01875]}
} -result 1

test pedestal {a pedestal of a third of a code step on every cell raises every code by one} -body {
    set codes [beamform_codes [parameters pedestal {pedestal_v 0.00625}]]
    set expected [lmap code [ideal_codes 0.01875] {expr {$code + 1}}]
    expr {$codes eq $expected}
} -result 1

test negative-pedestal {the same pedestal negative lowers every code by one} -body {
    set codes [beamform_codes [parameters pedestal_down {pedestal_v -0.00625}]]
    set expected [lmap code [ideal_codes 0.01875] {expr {$code - 1}}]
    expr {$codes eq $expected}
} -result 1

test double-weights {bits of twice the weight and load halve the code step} -body {
    set changes [dict create]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set changes bit${bit}_weight_v [expr {0.0375 * (1 << $bit)}]
        dict set changes bit${bit}_anti_weight_v [expr {0.0375 * (1 << $bit)}]
        dict set changes bit${bit}_load [expr {2.0 * (1 << $bit) / 144}]
    }
    expr {[beamform_codes [parameters double $changes]] eq [ideal_codes 0.0375]}
} -result 1

# one code more on bit 6's anti connection lowers every code above 128 by one
test anti-weight {a heavier anti connection of bit 6 moves only the upper half} -body {
    set codes [beamform_codes [parameters anti {bit6_anti_weight_v 1.21875}]]
    set expected [lmap code [ideal_codes 0.01875] {expr {$code > 128 ? $code - 1 : $code}}]
    expr {$codes eq $expected}
} -result 1

test attenuation {the node's attenuation alone moves no code} -body {
    set changes [dict create node_attenuation 0.2 hold_gain 1.02]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set changes bit${bit}_load [expr {0.6 * (1 << $bit) / 144}]
    }
    expr {[beamform_codes [parameters attenuation $changes]] eq [ideal_codes 0.01875]}
} -result 1

test fixed-seed {noise repeats from run to run and moves some codes} -body {
    set path [parameters noisy {comparator_noise_v 0.004 ktc_noise_v 0.01}]
    set first [beamform_codes $path first]
    set second [beamform_codes $path second]
    list [expr {$first eq $second}] [expr {$first ne [ideal_codes 0.01875]}]
} -result {1 1}

test missing-file {a missing parameter file is fatal} -body {
    beamform_codes [file join $folder no_such.params]
} -returnCodes error -match glob -result "*cannot open*"

test missing-name {a parameter file without a name is fatal} -body {
    beamform_codes [file join $cases missing_name.params]
} -returnCodes error -match glob -result "*does not set bit6_weight_v*"

test garbled-line {an unparsed line is fatal} -body {
    beamform_codes [file join $cases garbled.params]
} -returnCodes error -match glob -result "*garbled.params:12 is not 'name value'*"

test unknown-name {a misspelt name is fatal} -body {
    beamform_codes [file join $cases unknown_name.params]
} -returnCodes error -match glob -result "*names no model parameter: bit3_wieght_v*"

# rms difference: codes 238 196 126 58 against 237 196 126 59 is sqrt(2 / 4)
test rms-known {rms code difference of a known pair} -body {
    near [model_run::rms_difference [file join $cases transistor_codes.txt] {4 237 5 196 6 126 7 59}] \
        [expr {sqrt(0.5)}] 1e-12
} -result 1

test rms-short {a transistor file with fewer conversions than the model fails} -body {
    model_run::rms_difference [file join $cases transistor_short.txt] {4 237 5 196 6 126 7 59}
} -returnCodes error -match glob -result "*holds 3 conversions against the model's 4*"

test rms-garbled {a garbled transistor file fails} -body {
    model_run::rms_difference [file join $cases transistor_garbled.txt] {4 237 5 196 6 126 7 59}
} -returnCodes error -match glob -result "*unreadable line*"

test rms-missing {a missing transistor file fails} -body {
    model_run::rms_difference [file join $cases no_such.txt] {4 237}
} -returnCodes error -match glob -result "*cannot read*"

# Characterisation arithmetic on figures made from known parameters with the model's own
# equations: tau 0.5 ns, hold gain 1.01, lag -0.3 ns, pedestal 1 mV at the hold node,
# attenuation 0.22, read offset 0.2 mV, and bits 2 % off binary in alternating directions,
# with anti weights from 1.5 % under to 1.5 % over the par weights, and loads of 0.7 x 2^i / 127
# plus 0.01 for each bit. The node reads 1 % high at the first decision.
namespace eval known {
    variable tau 0.5e-9
    variable gain 1.01
    variable lag -0.3e-9
    variable pedestal 1e-3
    variable attenuation 0.22
    variable offset 2e-4
    variable weights {}
    variable anti_weights {}
    variable loads {}
    foreach bit {0 1 2 3 4 5 6} {
        dict set weights $bit [expr {0.01875 * (1 << $bit) * (1 + ($bit % 2 ? 0.02 : -0.02))}]
        dict set anti_weights $bit [expr {[dict get $weights $bit] * (1 + 0.005 * ($bit - 3))}]
        dict set loads $bit [expr {0.7 * (1 << $bit) / 127.0 + 0.01}]
    }
}

proc known::figures {} {
    variable tau
    variable gain
    variable lag
    variable pedestal
    variable attenuation
    variable offset
    variable weights
    variable anti_weights
    variable loads
    set figures [dict create]
    foreach run $model_characterise::runs {
        set sample [model_characterise::nominal_sample $run]
        dict set figures sample_$run $sample
        set charge 0.0
        for {set element 0} {$element < 3} {incr element} {
            set input [model_characterise::level_at [model_characterise::input_points $element] $sample]
            set slope [expr {$model_characterise::slope * [lindex [dict get $model_characterise::ramp $run] $element]}]
            dict set figures hold_${run}_$element [expr {$gain * ($input + $slope * $lag) + $pedestal}]
            set charge [expr {$charge + $input + $slope * $lag + $pedestal / $gain}]
        }
        set node [expr {$attenuation * $charge + $offset}]
        dict set figures node_${run}_0 [expr {$node / 0.99}]
        dict set figures node_${run}_idle $node
        set shift 0.0
        set load 0.0
        set step 0
        foreach bit {6 5 4 3 2 1 0} connection [dict get $model_characterise::pattern $run] {
            incr step
            set weight [dict get [expr {$connection > 0 ? $weights : $anti_weights}] $bit]
            set shift [expr {$shift + $connection * $attenuation * $weight}]
            set load [expr {$load + [dict get $loads $bit]}]
            dict set figures node_${run}_$step [expr {($node + $shift) / (1 + $load)}]
        }
        dict set figures before_$run -0.6
        dict set figures after_$run 0.6
        dict set figures t10_$run [expr {10e-9 + $tau * log(1 / 0.9)}]
        dict set figures t90_$run [expr {10e-9 + $tau * log(10)}]
        for {set decision 0} {$decision < 8} {incr decision} {
            dict set figures commonp_${run}_$decision 0.82
            dict set figures commonn_${run}_$decision 0.80
        }
    }
    return $figures
}

proc known::value {parameters name} {
    lindex [dict get $parameters $name] 0
}

test core-known {the characterisation recovers known parameters} -body {
    set parameters [model_characterise::core_parameters [known::figures]]
    set checks {}
    lappend checks [near [known::value $parameters track_tau_s] 0.5e-9 1e-15]
    lappend checks [near [known::value $parameters aperture_delay_s] 0.2e-9 1e-15]
    lappend checks [near [known::value $parameters hold_gain] 1.01 1e-9]
    lappend checks [near [known::value $parameters pedestal_v] [expr {1e-3 / 1.01}] 1e-9]
    lappend checks [near [known::value $parameters node_attenuation] 0.22 1e-9]
    lappend checks [near [known::value $parameters read_offset_v] 2e-4 1e-9]
    foreach bit {0 1 2 3 4 5 6} {
        lappend checks [near [known::value $parameters bit${bit}_weight_v] [dict get $known::weights $bit] 1e-9]
        lappend checks [near [known::value $parameters bit${bit}_anti_weight_v] [dict get $known::anti_weights $bit] 1e-9]
        lappend checks [near [known::value $parameters bit${bit}_load] [dict get $known::loads $bit] 1e-12]
    }
    lappend checks [near [model_characterise::node_common [known::figures]] 0.81 1e-12]
    lsort -unique $checks
} -result 1

test core-missing {a figure the deck did not print fails} -body {
    model_characterise::core_parameters [dict remove [known::figures] node_b_3]
} -returnCodes error -match glob -result "*did not print node_b_3*"

test core-garbled {a figure that is not a number fails} -body {
    model_characterise::core_parameters [dict replace [known::figures] hold_a_1 nan]
} -returnCodes error -match glob -result "*printed 'nan' for hold_a_1*"

test core-first-scale {a first decision far from the idle one fails} -body {
    model_characterise::core_parameters [dict replace [known::figures] node_a_idle 0.0]
} -returnCodes error -match glob -result "*between a's first two decisions*"

test core-no-step {a tracking step that did not move the cell fails} -body {
    model_characterise::core_parameters [dict replace [known::figures] after_b -0.5]
} -returnCodes error -match glob -result "*step in conversion b*"

# loads: a and c after bit 6 differ by 0.8 of their difference before it, so bit 6 loads 0.25
test bit-loads-known {a load comes from the ratio of a's and c's nodes} -body {
    set figures [dict create node_a_idle 0.5 node_c_idle 0.3]
    foreach step {1 2 3 4 5 6 7} {
        dict set figures node_a_$step [expr {0.2 / (1.25 + 0.1 * ($step - 1))}]
        dict set figures node_c_$step 0.0
    }
    set loads [model_characterise::bit_loads $figures]
    list [near [dict get $loads 6] 0.25 1e-12] [near [dict get $loads 5] 0.1 1e-12] [near [dict get $loads 0] 0.1 1e-12]
} -result {1 1 1}

test bit-loads-same-charge {conversions a and c with the same charge fail} -body {
    model_characterise::bit_loads [dict replace [known::figures] node_c_idle [dict get [known::figures] node_a_idle]]
} -returnCodes error -match glob -result "*a and c hold nearly the same charge*"

test bit-loads-shrink {a node whose capacitance falls as a bit connects fails} -body {
    set figures [known::figures]
    model_characterise::bit_loads [dict replace $figures node_a_4 [dict get $figures node_a_3] node_c_4 [dict get $figures node_c_3]]
} -returnCodes error -match glob -result "*does not grow as bit 3 connects*"

test bit-loads-missing {a missing node of conversion c fails} -body {
    model_characterise::bit_loads [dict remove [known::figures] node_c_5]
} -returnCodes error -match glob -result "*did not print node_c_5*"

cleanupTests
