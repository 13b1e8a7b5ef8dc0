#!/usr/bin/env tclsh
# Use case 1 acceptance: loop against (7), NTF zeros against (8)

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root ossizer]
package require ossizer
source [file join $root tests ossizer judge.tcl]

set fs 8e6
set bw 1e4
set samples 65536
set level -20
set runs 4
set fsig [expr {$fs / 4.0 + 3.0 * $fs / $samples}]

set sets [list \
    eps_s [ossizer::errors eps_s 0.01 eps_g 0.0005 eps_q 0.0005] \
    eps_g_q [ossizer::errors eps_s 0.0005 eps_g 0.005 eps_q 0.005] \
    paper [ossizer::errors eps_s 0.0025 eps_g 0.0035 eps_q 0.0035 eps_F 0.005 eps_FB 0.005 \
        eps_gF 0.01 eps_gFB 0.01]]
set passed 0
set failed 0

proc verdict {ok text} {
    if {$ok} {
        incr ::passed
        puts "pass  $text"
    } else {
        incr ::failed
        puts "FAIL  $text"
    }
}

# Each error alone at 1 %, so that no weight of (8) hides behind another
set singles {}
foreach name $ossizer::error_names {
    lappend singles "$name alone" [ossizer::errors $name 0.01]
}

# Compare the NTF zeros of the linear loop with those of (8)
puts "== part 2: NTF zeros of the linear loop (gain 2) against (8), within 5 %"
foreach {name errors} [concat $sets $singles] {
    set predicted [ossizer::loop::predicted_zero $errors]
    foreach zero [ossizer::loop::zeros $errors] {
        # A prediction on j leaves no relative measure, and fails
        if {[catch {judge::zero $zero $predicted} ok]} {
            verdict 0 "$name set: NTF zero off the prediction of (8), which puts it on j: [format {%.6f %+.6fj} {*}$zero]"
            continue
        }
        set off [format %.2f [expr {100.0 * [judge::zero_off $zero $predicted]}]]
        if {$ok} {
            verdict 1 "$name set: NTF zero [format {%.6f %+.6fj} {*}$zero] is $off % off the prediction of (8)"
        } else {
            verdict 0 "$name set: NTF zero off the prediction of (8) by $off %: [format {%.6f %+.6fj} {*}$zero] against [format {%.6f %+.6fj} {*}$predicted]"
        }
    }
}

# Compare the denominator of (7) with the in-band power of the linear NTF
puts "== part 3: (7) against the in-band power of the linear loop's NTF, within 1.5 dB"
foreach {name errors} [concat $sets $singles] {
    lassign [ossizer::xi $errors] xi1 xi2
    foreach M {108 400} {
        set simulated_db [expr {10.0 * log10([ossizer::loop::band_power $errors $M])}]
        set eq7_db [expr {10.0 * log10([ossizer::degradation $xi1 $xi2 $M])}]
        set text [format "%s set, M = %d: NTF power %.2f dB over the ideal, (7) %.2f dB" $name $M $simulated_db $eq7_db]
        if {[judge::band $simulated_db $eq7_db]} {
            verdict 1 $text
        } else {
            verdict 0 "$text, (7) off the linear loop by more than 1.5 dB"
        }
    }
}

# Compare the loop's DR with (7)
puts "== part 1: DR of the 1-bit loop against (7), within 3 dB ($runs runs of $samples samples at $level dBFS)"
foreach {name errors} $sets {
    set noise 0.0
    for {set run 0} {$run < $runs} {incr run} {
        puts "   $name set, run [expr {$run + 1}] of $runs"
        set input [ossizer::loop::sine $samples $level $fsig $fs [expr {1 + $run}]]
        set bits [dict get [ossizer::loop::run $errors $input] bits]
        set figures [ossizer::dft::inband $bits $fs $bw $fsig kaiser 20]
        set noise [expr {$noise + [dict get $figures noise] / $runs}]
    }
    set loop_db [expr {10.0 * log10(0.5 / $noise)}]
    set eq7_db [dict get [ossizer::dr_eq7 $errors $fs $bw] dr_db]
    set text [format "%s set: loop %.2f dB, (7) %.2f dB, difference %+.2f dB" $name $loop_db $eq7_db [expr {$loop_db - $eq7_db}]]
    if {[judge::dr $loop_db $eq7_db]} {
        verdict 1 $text
    } else {
        verdict 0 "$text, loop DR off (7) by more than 3 dB"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
