#!/usr/bin/env tclsh
# run from the project root

set config signoff/mitral_beam.toml
set boltzmann 1.380649e-23
set typical_kelvin 300.15

set checks 0
set failures 0

set runs 0
proc simulate {bench args} {
    set out build/tests/comparator_benches/[incr ::runs]
    set command [list signoff sim $::config $bench --corner typical -j 2 --out $out {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        return [dict create ok 0 output $output]
    }
    set line [lindex [split $output \n] 0]
    set figures [dict create ok 1 output $output]
    set colon [string first ": " $line]
    if {$colon < 0} {
        return [dict create ok 0 output $output]
    }
    foreach {all name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} [string range $line $colon end]] {
        dict set figures $name $value
    }
    return $figures
}

proc figure {result name} {
    if {![dict get $result ok] || ![dict exists $result $name]} {
        error "no $name in:\n[dict get $result output]"
    }
    return [dict get $result $name]
}

proc check {name condition detail} {
    incr ::checks
    if {$condition} {
        puts "pass  $name"
    } else {
        incr ::failures
        puts "FAIL  $name: $detail"
    }
}

proc must_fail {name result} {
    check $name [expr {![dict get $result ok]}] "the run gave figures:\n[dict get $result output]"
}

# decision time: one polarity near threshold and the other far from it, in both orders;
# while one polarity is the slower, the other one's overdrive must not move the figure. At
# the decks' 0.75 V the previous cycle's 100 or 200 mV moves the next decision by about
# 5 ps through the comparator's own memory, while the polarities differ by about 0.5 ns
# (1.30 ns at 100 mV against 1.77 ns at 0.05 mV, typical), so 10 ps tells a wrong polarity
proc decision {rise fall} {
    figure [simulate comparator_speed --at rise_overdrive_mv=$rise --at fall_overdrive_mv=$fall] decision_ns
}
set fast [decision 100 100]
set rise_slow [decision 0.05 100]
set rise_slow_again [decision 0.05 200]
set fall_slow [decision 100 1]
set fall_slow_again [decision 200 1]
set both [figure [simulate comparator_speed] decision_ns]
puts "decision_ns: 100/100 mV $fast, 0.05/100 $rise_slow, 0.05/200 $rise_slow_again,\
    100/1 $fall_slow, 200/1 $fall_slow_again, 1/1 $both"

check "speed: a 0.05 mV rise is slower than 100 mV" [expr {$rise_slow > $fast + 0.05}] "$rise_slow against $fast"
check "speed: the fall overdrive leaves a slow rise alone" \
    [expr {abs($rise_slow - $rise_slow_again) < 0.01}] "$rise_slow against $rise_slow_again"
check "speed: a 1 mV fall is slower than 100 mV" [expr {$fall_slow > $fast + 0.05}] "$fall_slow against $fast"
check "speed: the rise overdrive leaves a slow fall alone" \
    [expr {abs($fall_slow - $fall_slow_again) < 0.01}] "$fall_slow against $fall_slow_again"
check "speed: the two orders give unequal values" [expr {abs($rise_slow - $fall_slow) > 0.02}] \
    "$rise_slow and $fall_slow"
check "speed: 1 mV both ways within the evaluation half cycle" [expr {$both > $fast + 0.05 && $both < 3.0}] "$both ns"
must_fail "speed: fails when outp does not rise" [simulate comparator_speed --at rise_overdrive_mv=-1]
must_fail "speed: fails when outp does not fall" [simulate comparator_speed --at fall_overdrive_mv=-1]

# offset: a series source of known value at the comparator input moves the threshold by
# exactly its value, because the bench reads the input before that source
set nominal [figure [simulate comparator_offset --samples 0] offset_mv]
check "offset: nominal threshold near zero" [expr {abs($nominal) < 0.1}] "$nominal mV"
foreach shift {5 -19.45} {
    set shifted [figure [simulate comparator_offset --samples 0 --at test_offset_mv=$shift] offset_mv]
    set expected [expr {$nominal + $shift}]
    check "offset: $shift mV source gives $expected mV" [expr {abs($shifted - $expected) < 0.12}] "$shifted mV"
}
must_fail "offset: fails above the ramp" [simulate comparator_offset --samples 0 --at test_offset_mv=40]
must_fail "offset: fails below the ramp" [simulate comparator_offset --samples 0 --at test_offset_mv=-40]

# noise: a resistor's open-circuit noise copied into the input adds 4 k T R over the
# bandwidth 1/(2 T), in power
set quiet [simulate comparator_noise]
set quiet_uv [figure $quiet comparator_noise_uv]
set integration_ns [figure $quiet integration_ns]
foreach ohm {10000 40000} {
    set loud [simulate comparator_noise --at test_noise_gain=1 --at test_noise_ohm=$ohm]
    set added [expr {4*$boltzmann*$typical_kelvin*$ohm/(2*$integration_ns*1e-9)*1e12}]
    set expected [expr {sqrt($quiet_uv**2 + $added)}]
    set measured [figure $loud comparator_noise_uv]
    check "noise: $ohm Ohm at the input gives $expected uV" \
        [expr {abs($measured - $expected) < 0.01*$expected}] "$measured uV"
    check "noise: the test source leaves the timing alone" \
        [expr {abs([figure $loud integration_ns] - $integration_ns) < 1e-4}] [figure $loud integration_ns]
}
must_fail "noise: fails when the integrating nodes never fall" [simulate comparator_noise --at common_mode=0]

# noise estimate: a row's common mode reaches the comparator deck inside the command bench,
# whose comparator figure then equals the deck's own at that level and differs from the
# decks' default of 0.75 V
set alone_08 [figure [simulate comparator_noise --at temp=85 --at common_mode=0.8] comparator_noise_uv]
set alone_default [figure [simulate comparator_noise --at temp=85] comparator_noise_uv]
set budget_08 [figure [simulate noise --at temp=85 --at common_mode=0.8] comparator_noise_uv]
puts "comparator_noise_uv at 85 C: deck 0.8 V $alone_08, deck 0.75 V $alone_default, noise bench 0.8 V $budget_08"
check "noise estimate: 0.8 V reaches the comparator deck" [expr {abs($budget_08 - $alone_08) < 0.06}] \
    "$budget_08 uV against $alone_08 uV"
check "noise estimate: 0.8 V and 0.75 V differ" [expr {abs($alone_08 - $alone_default) > 1.0}] \
    "$alone_08 uV and $alone_default uV"
must_fail "noise estimate: fails when the comparator does not evaluate at 0.3 V" \
    [simulate noise --at temp=85 --at common_mode=0.3]
must_fail "noise estimate: fails on a common mode that is not a number" \
    [simulate noise --at temp=85 --at common_mode=abc]

puts "$checks checks, $failures failed"
exit [expr {$failures > 0}]
