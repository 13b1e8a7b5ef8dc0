# Damping comparison tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
set table [file join $root doc resonator damping_table.tcl]
set scratch [file join $root build tests damping]

# Load the copy bench's procedures without running it
namespace eval ::feedback_copy {
    variable library 1
}
set argv {}
source [file join $root doc resonator feedback_copy.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Write outputs of every candidate and corner like those of damping.sh
proc outputs {folder} {
    file delete -force $folder
    foreach candidate {undamped damped crossed gain032} {
        foreach corner {tt ss ff} {
            write [file join $folder cm_${candidate}_$corner.txt] \
                "resonator_cm $corner fs=8000000.0: memory_a1a_final_ua=18.8, memory_a1b_final_ua=21.4, memory_b1a_final_ua=22.2, memory_b1b_final_ua=19.8, res_cm_settle_cycles=1, res_idd_ua=657.34"
            write [file join $folder copy_${candidate}_$corner.txt] [join {
                "ratio_error_pct = -0.93" "g_ofb_ns = 68.0" "copy_cm_gain = +0.038" "copy_supply_ua = 85.8"
                "gate_white_v2 = 3.9e-08" "gate_white_extra_pct = 0.108" "copy_own_referred_a2hz = 1.4e-23"
                "ratio_error_half_pct = -9.3" "g_ofb_half_ns = 206" "s_cell = 1.37e-23"} \n]
        }
    }
}

proc run_table {folder} {
    if {[catch {exec tclsh $::table $folder 2>@1} output]} {
        return "failed: [lindex [split $output \n] 0]"
    }
    return $output
}

# Table
test table-rows {every candidate and corner gives a row of each table} -body {
    outputs $scratch/a
    set output [run_table $scratch/a]
    list [regexp -all -line {^\| (undamped|damped|crossed|gain032) \| (tt|ss|ff) \| \d+ \|} $output] \
        [regexp -all -line {^\| (undamped|damped|crossed|gain032) \| (tt|ss|ff) \| [-+]} $output]
} -result {12 12}

test table-missing-run {a missing run fails} -body {
    outputs $scratch/b
    file delete [file join $scratch/b copy_crossed_ss.txt]
    run_table $scratch/b
} -match glob -result {failed: damping_table: FAIL: cannot read *copy_crossed_ss.txt}

test table-garbled-figure {a garbled figure of the bench fails} -body {
    outputs $scratch/c
    write [file join $scratch/c cm_damped_ff.txt] \
        "resonator_cm ff fs=8000000.0: memory_a1a_final_ua=18.8, memory_a1b_final_ua=x, res_cm_settle_cycles=1"
    run_table $scratch/c
} -match glob -result {failed: damping_table: FAIL: *garbled figure*}

test table-missing-figure {a copy run without its ratio error fails} -body {
    outputs $scratch/d
    write [file join $scratch/d copy_undamped_tt.txt] "g_ofb_ns = 68.0"
    run_table $scratch/d
} -match glob -result {failed: damping_table: FAIL: *holds no ratio_error_pct}

test table-no-bench-line {a run that printed no figures fails} -body {
    outputs $scratch/e
    write [file join $scratch/e cm_gain032_tt.txt] "signoff: FAIL: ngspice crashed"
    run_table $scratch/e
} -match glob -result {failed: damping_table: FAIL: *holds no figures of resonator_cm}

# Bands of the copy bench's checks
test band-inside {a ratio at either edge of its band passes} -body {
    within check 0.8 0.8 1.25
    within check 1.25 0.8 1.25
} -result {}

test band-above {a ratio just above its band fails} -body {
    within check 1.2501 0.8 1.25
} -returnCodes error -match glob -result {check is 1.25 times the hand figure, outside 0.8 to 1.25}

test band-below {a ratio just below its band fails} -body {
    within check 0.7999 0.8 1.25
} -returnCodes error -match glob -result {check is 0.8 times*}

test band-sign {a ratio of the opposite sign fails} -body {
    within check -1.0 0.8 1.25
} -returnCodes error -match glob -result {check is -1 times*}

test band-garbled {a ratio that is not a number fails} -body {
    within check nan 0.8 1.25
} -returnCodes error -match glob -result {*}

# Largest conductance, in both orders
proc held_with {first second} {
    dict create zero_high_fbp [expr {-$first * 0.01}] zero_low_fbp [expr {$first * 0.01}] \
        zero_high_fbn [expr {-$second * 0.01}] zero_low_fbn [expr {$second * 0.01}]
}

test conductance-first {the larger conductance is found on FBP} -body {
    format %.3g [largest_conductance [held_with 7e-8 5e-8] 0.01 zero]
} -output {*} -match glob -result {7e-08}

test conductance-second {the larger conductance is found on FBN} -body {
    format %.3g [largest_conductance [held_with 5e-8 7e-8] 0.01 zero]
} -output {*} -match glob -result {7e-08}

test conductance-missing {a missing operating point fails} -body {
    largest_conductance [dict create zero_high_fbp 0] 0.01 zero
} -returnCodes error -match glob -result {no zero_low_fbp*}

# Ratio of the copy
proc held_ratio {gain} {
    dict create plus_mid_fbp [expr {$gain * 6e-6}] plus_mid_fbn [expr {-$gain * 6e-6}] plus_mid_memp 26e-6 plus_mid_memn 14e-6 \
        minus_mid_fbp [expr {-$gain * 6e-6}] minus_mid_fbn [expr {$gain * 6e-6}] minus_mid_memp 14e-6 minus_mid_memn 26e-6
}

test ratio-exact {a copy of exactly w reads a ratio of 1} -body {
    format %.4f [ratio [held_ratio 1.38] 1.38 6e-6 plus minus]
} -result {1.0000}

test ratio-sense {a copy of the opposite sense reads -1} -body {
    format %.4f [ratio [held_ratio -1.38] 1.38 6e-6 plus minus]
} -result {-1.0000}

test ratio-unmoved {a held current that did not move fails} -body {
    set held [held_ratio 1.38]
    dict set held minus_mid_memp 26e-6
    dict set held minus_mid_memn 14e-6
    ratio $held 1.38 6e-6 plus minus
} -returnCodes error -match glob -result {the held differential current moved by only*}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
