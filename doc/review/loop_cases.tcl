# Loop cases of the second plan review
#
#   tclsh doc/review/loop_cases.tcl
#
# Runs the linear-resonator loop with a 1-bit quantizer, once with the DAC
# delays of the plan (z^-2 at tap 1, z^-1 at tap 2) and once with z^-1 at
# both taps, and prints the peak currents in units of I_ref.

proc loop {tap1 tap2 samples} {
    set r1 {0 0}
    set r2 {0 0}
    set in1 {0}
    set in2 {0}
    set bits {}
    set peak1 0.0
    set peak2 0.0
    set step1 0.0
    set pattern {0.5 0.5 -0.5 -0.5}
    set outputs {}

    # Resonator: r(n) = in(n-1) - r(n-2)
    for {set n 0} {$n < $samples} {incr n} {
        set x [lindex $pattern [expr {$n % 4}]]
        set a [expr {[lindex $in1 end] - [lindex $r1 end-1]}]
        set b [expr {[lindex $in2 end] - [lindex $r2 end-1]}]
        set step1 [expr {max($step1, abs($a - [lindex $r1 end]))}]
        lappend r1 $a
        lappend r2 $b
        set bit [expr {$b >= 0 ? 1.0 : -1.0}]
        lappend bits $bit
        set delayed1 [expr {[llength $bits] > $tap1 ? [lindex $bits end-$tap1] : 0.0}]
        set delayed2 [expr {[llength $bits] > $tap2 ? [lindex $bits end-$tap2] : 0.0}]
        lappend in1 [expr {$x - $delayed1}]
        lappend in2 [expr {0.5 * $a + $delayed2}]
        set peak1 [expr {max($peak1, abs($a))}]
        set peak2 [expr {max($peak2, abs($b))}]
        if {$n < 6} {
            lappend outputs $a
        }
    }
    return [list $peak1 $peak2 $step1 $outputs]
}

# Delays counted in samples from the bit just decided
foreach {tap1 tap2 name} {2 1 "plan: z^-2 at tap 1, z^-1 at tap 2" 1 1 "z^-1 at both taps"} {
    lassign [loop $tap1 $tap2 4000] peak1 peak2 step1 outputs
    puts [format "%-36s  peak r1 %10.2f  peak r2 %12.2f  largest r1 step %8.2f  (I_ref)" \
        $name $peak1 $peak2 $step1]
    puts "    first outputs of resonator 1: $outputs"
}
