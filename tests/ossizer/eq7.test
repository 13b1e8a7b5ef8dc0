# ossizer equations (5), (7), (8), Table I and budget tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root ossizer]
package require ossizer

set paper [ossizer::errors eps_s 0.0025 eps_g 0.0035 eps_q 0.0035 eps_F 0.005 eps_FB 0.005 \
    eps_gF 0.01 eps_gFB 0.01]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Equations (5) and (7)
test ideal-m400 {with no errors (7) is 15 M^5/(2 pi^4) at M = 400} -body {
    set expected [expr {15.0 * 400.0 ** 5 / (2.0 * acos(-1) ** 4)}]
    set point [ossizer::dr_eq7 [ossizer::errors] 8e6 1e4]
    list [near [dict get $point M] 400 1e-12] \
        [near [dict get $point dr_db] [expr {10.0 * log10($expected)}] 1e-9] \
        [format %.2f [dict get $point dr_db]]
} -result {1 1 118.97}

test paper-2m16 {the paper's budget gives 66.0 dB at 2.16 MHz} -body {
    format %.1f [dict get [ossizer::dr_eq7 $paper 2.16e6 1e4] dr_db]
} -result 66.0

test paper-6m4 {the paper's budget gives 71.4 dB at 6.4 MHz} -body {
    format %.1f [dict get [ossizer::dr_eq7 $paper 6.4e6 1e4] dr_db]
} -result 71.4

test xi-paper {(8) at the paper's budget} -body {
    lmap value [ossizer::xi $paper] {format %.4f $value}
} -result {-0.0500 0.0580}

test xi-eps-s {eps_s enters xi1 as -4 eps_s and xi2 as +4 eps_s} -body {
    lmap value [ossizer::xi [ossizer::errors eps_s 0.01]] {format %.4f $value}
} -result {-0.0400 0.0400}

test xi-terms {each error enters (8) with its own weight} -body {
    lmap name $ossizer::error_names {
        lmap value [ossizer::xi [ossizer::errors $name 1.0]] {format %g [expr {$value + 0.0}]}
    }
} -result {{-4 4} {0 4} {0 4} {-2 0} {-2 0} {-1 1} {-1 1}}

test worst-both-orders {the least DR is found whichever fs comes first} -body {
    list [dict get [ossizer::dr_worst $paper {2.16e6 6.4e6} 1e4] fs] \
        [dict get [ossizer::dr_worst $paper {6.4e6 2.16e6} 1e4] fs]
} -result {2.16e6 2.16e6}

test ratio-edge {M of 2 is the least accepted} -body {
    list [ossizer::ratio 4e4 1e4] [catch {ossizer::ratio 3.99e4 1e4} message] $message
} -match glob -result {2.0 1 {*needs M of 2 or more}}

# Error sets
test negative-error {a negative error is refused with its reason} -body {
    catch {ossizer::xi [ossizer::errors eps_q -0.001]} message
    set message
} -match glob -result {eps_q is negative (-0.001), but (7) takes the magnitude*}

test garbled-error {an error that is not a number is refused} -body {
    catch {ossizer::dr_eq7 [ossizer::errors eps_s 0.1x] 8e6 1e4} message
    set message
} -result {eps_s is not a number: '0.1x'}

test missing-error {an error set without eps_gFB is refused} -body {
    set errors [dict remove [ossizer::errors] eps_gFB]
    catch {ossizer::xi $errors} message
    set message
} -result {the error set has no eps_gFB}

# Table I
test table-i {2.9 ohm and 204 kohm give 28 ppm} -body {
    format %.0f [expr {[ossizer::eps_g_table 2.9 204e3] * 1e6}]
} -result 28

test table-i-twice {eps_g is twice g_o/g_in, not g_o/g_in} -body {
    expr {[ossizer::eps_g_table 2.9 204e3] / (2.9 / 204e3)}
} -result 2.0

test table-i-zero {a resistance of zero is refused} -body {
    catch {ossizer::eps_g_table 0 204e3} message
    set message
} -result {the input resistance must be positive, got 0}

# Budget at the paper's conditions
test budget-paper {the budget is within 15 % of each of the paper's five figures} -body {
    set result [ossizer::budget 60 2.16e6 6.4e6 1e4 6]
    set errors [dict get $result errors]
    set outside {}
    foreach name {eps_s eps_g eps_q eps_F eps_gF} {
        set ratio [expr {[dict get $errors $name] / [dict get $paper $name]}]
        if {abs($ratio - 1.0) > 0.15} {
            lappend outside $name [format %.3f $ratio]
        }
    }
    set outside
} -result {}

test budget-paper-goal {(7) at the budget gives target plus margin at the lowest fs} -body {
    set worst [dict get [ossizer::budget 60 2.16e6 6.4e6 1e4 6] worst]
    list [format %.3f [dict get $worst dr_db]] [dict get $worst fs]
} -result {66.000 2160000.0}

test budget-shares {every term of xi1 takes a fifth of it} -body {
    set result [ossizer::budget 60 2.16e6 6.4e6 1e4 6]
    set errors [dict get $result errors]
    set fifth [expr {-[dict get $result xi1] / 5.0}]
    lmap term [list [expr {2 * [dict get $errors eps_F]}] [expr {4 * [dict get $errors eps_s]}] \
        [dict get $errors eps_gF]] {near $term $fifth 1e-12}
} -result {1 1 1}

test budget-balance {xi1 and xi2 add equal parts of the degradation} -body {
    set result [ossizer::budget 60 2.16e6 6.4e6 1e4 6]
    set xi1 [dict get $result xi1]
    set xi2 [dict get $result xi2]
    set a [expr {(108.0 / acos(-1)) ** 2}]
    set s [expr {$xi1 ** 2 + $xi2 ** 2}]
    set part1 [expr {$xi1 ** 2 * (10.0 * $a + 5.0 * $s * $a ** 2)}]
    set part2 [expr {$xi2 ** 2 * (10.0 / 3.0 * $a + 5.0 * $s * $a ** 2)}]
    near [expr {$part1 / $part2}] 1.0 1e-9
} -result 1

test budget-spec {with the specification's conditions (7) gives 66 dB at 8 MHz} -body {
    set spec [ossizer::spec::read [file join $root signoff si_bpdsm.limits.toml]]
    set row [ossizer::spec::row $spec dr_eq7]
    set result [ossizer::budget [dict get $row min] [dict get $row at fs] [dict get $row at fs] \
        [dict get $row at bw] 6]
    format %.2f [dict get $result worst dr_db]
} -result 66.00

test budget-out-of-reach {a goal just above (5) is refused, one just below is met} -body {
    set ideal [expr {10.0 * log10([ossizer::dr_ideal 400])}]
    list [catch {ossizer::budget [expr {$ideal + 0.01}] 8e6 8e6 1e4 0}] \
        [catch {ossizer::budget [expr {$ideal - 0.01}] 8e6 8e6 1e4 0}]
} -result {1 0}

test budget-negative-margin {a negative margin is refused} -body {
    catch {ossizer::budget 60 8e6 8e6 1e4 -0.1} message
    set message
} -result {the margin must not be negative, got -0.1 dB}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
