# Acceptance limit tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root ossizer]
package require ossizer
source [file join $root tests ossizer judge.tcl]

# DR within 3 dB
test dr-edge {3.00 dB either way passes} -body {
    list [judge::dr 73.0 70.0] [judge::dr 70.0 73.0]
} -result {1 1}

test dr-past {3.01 dB either way fails} -body {
    list [judge::dr 73.01 70.0] [judge::dr 70.0 73.01]
} -result {0 0}

test dr-garbled {a DR that is not a number is an error} -body {
    catch {judge::dr nan 70.0} message
    set message
} -result {a DR that is not a number: 'nan'}

# Zeros within 5 %
test zero-edge {a zero 4.99 % off its predicted shift passes, in either direction} -body {
    set predicted {0.02 0.98}
    list [judge::zero [list [expr {0.02 * 1.0499}] 0.98] $predicted] \
        [judge::zero [list 0.02 [expr {0.98 - 0.02 * 1.4142 * 0.0499}]] $predicted]
} -result {1 1}

test zero-past {a zero 5.01 % off its predicted shift fails, in either direction} -body {
    set predicted {0.02 0.98}
    set shift [expr {hypot(0.02, 0.02)}]
    list [judge::zero [list [expr {0.02 + 0.0501 * $shift}] 0.98] $predicted] \
        [judge::zero [list [expr {0.02 - 0.0501 * $shift}] 0.98] $predicted]
} -result {0 0}

test zero-swapped {a zero mirrored about j fails} -body {
    judge::zero {-0.02 0.98} {0.02 0.98}
} -result 0

test zero-on-j {a prediction on j is an error, not a pass} -body {
    catch {judge::zero {0.0 1.0} {0.0 1.0}} message
    set message
} -result {the prediction puts the zero on j, so no relative difference exists}

test zero-garbled {a zero that is not a number is an error} -body {
    catch {judge::zero {0.02 x} {0.02 0.98}} message
    set message
} -result {a zero that is not a number: 'x'}

test zero-short {a zero of one number is an error} -body {
    catch {judge::zero {0.02} {0.02 0.98}} message
    set message
} -result {a zero is a pair of real and imaginary parts}

# In-band power within 1.5 dB
test band-edge {1.50 dB either way passes} -body {
    list [judge::band 21.5 20.0] [judge::band 20.0 21.5]
} -result {1 1}

test band-past {1.51 dB either way fails} -body {
    list [judge::band 21.51 20.0] [judge::band 20.0 21.51]
} -result {0 0}

test band-garbled {an in-band power that is not a number is an error} -body {
    catch {judge::band 20.0 {}} message
    set message
} -result {an in-band power that is not a number: ''}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
