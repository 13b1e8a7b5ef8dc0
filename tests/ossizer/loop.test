# Behavioural loop and in-band DFT tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root ossizer]
package require ossizer

set none [ossizer::errors]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Impulse responses of the linear loop
test ntf-impulse {with gain 2 the NTF is 1, 0, 2, 0, 1 exactly} -body {
    ossizer::loop::impulse $none ntf 8
} -result {1.0 0.0 2.0 0.0 1.0 0.0 0.0 0.0}

test stf-impulse {with gain 2 the STF is 0, 0, 1 exactly} -body {
    ossizer::loop::impulse $none stf 8
} -result {0.0 0.0 1.0 0.0 0.0 0.0 0.0 0.0}

test gain-one {with gain 1 the NTF is 1, 0, 1, 0, -0.5 as the first review found} -body {
    lrange [ossizer::loop::impulse $none ntf 8 -gain 1.0] 0 4
} -result {1.0 0.0 1.0 0.0 -0.5}

test scaled-impulse {the loop scaled by a1 = 0.6 and k2 = 0.5 keeps NTF and STF} -body {
    set scaling {-a1 0.6 -k2 0.5 -gain 4.0}
    set ntf [ossizer::loop::impulse $none ntf 8 {*}$scaling]
    set stf [ossizer::loop::impulse $none stf 8 {*}$scaling]
    list [lmap value $ntf {expr {round($value * 1e12) / 1e12}}] \
        [lmap value $stf {expr {round($value * 1e12) / 1e12}}]
} -result {{1.0 0.0 2.0 0.0 1.0 0.0 0.0 0.0} {0.0 0.0 1.0 0.0 0.0 0.0 0.0 0.0}}

# NTF zeros
test zeros-ideal {with no errors both zeros sit on j} -body {
    lmap zero [ossizer::loop::zeros $none] {
        list [near [lindex $zero 0] 0.0 1e-9] [near [lindex $zero 1] 1.0 1e-9]
    }
} -result {{1 1} {1 1}}

test zeros-eps-g {eps_g of 1 % pulls the zeros in by 2 % and leaves their frequency} -body {
    lmap zero [ossizer::loop::zeros [ossizer::errors eps_g 0.01]] {
        list [near [lindex $zero 0] 0.0 1e-6] [format %.3f [lindex $zero 1]]
    }
} -result {{1 0.980} {1 0.980}}

test zeros-eps-f {eps_F of 1 % moves the zeros along the unit circle by 0.01 rad} -body {
    lmap zero [ossizer::loop::zeros [ossizer::errors eps_F 0.01]] {
        list [format %.4f [lindex $zero 0]] [format %.6f [expr {hypot([lindex $zero 0], [lindex $zero 1])}]]
    }
} -result {{0.0100 1.000000} {0.0100 1.000000}}

test zeros-apart {zeros that lie apart are found each to 1e-9} -body {
    # FIR response with zeros at j and at 0.02 + 0.98j, each with its conjugate
    set response {1.0}
    foreach {zr zi} {0.0 1.0 0.02 0.98} {
        set factor [list 1.0 [expr {-2.0 * $zr}] [expr {$zr * $zr + $zi * $zi}]]
        set product [lrepeat [expr {[llength $response] + 2}] 0.0]
        foreach i [lsearch -all $response *] a $response {
            foreach j {0 1 2} b $factor {
                lset product [expr {$i + $j}] [expr {[lindex $product [expr {$i + $j}]] + $a * $b}]
            }
        }
        set response $product
    }
    lassign [ossizer::loop::zeros_of $response] first second
    list [near [lindex $first 0] 0.0 1e-9] [near [lindex $first 1] 1.0 1e-9] \
        [near [lindex $second 0] 0.02 1e-9] [near [lindex $second 1] 0.98 1e-9]
} -result {1 1 1 1}

test value-at {Horner's rule gives the value of the series that the zero search uses} -body {
    set h [ossizer::loop::impulse [ossizer::errors eps_s 0.01 eps_gF 0.02] ntf 400]
    set worst 0.0
    foreach {zr zi} {0.0 1.0 0.7071 0.7071 -0.3 0.95 1.2 -0.4} {
        lassign [ossizer::loop::evaluate $h $zr $zi] fr fi
        lassign [ossizer::loop::value_at $h $zr $zi] vr vi
        set worst [expr {max($worst, hypot($fr - $vr, $fi - $vi) / hypot($fr, $fi))}]
    }
    expr {$worst < 1e-12}
} -result 1

# Peaks against a hand calculation: at fs/4 the linear loop holds
# B1 = z^-1 (1 - z^-2) X, so |B1| = 2 A, and A1 = (1 - z^-1) B1, so |A1| = 2 sqrt(2) A
test peaks-hand {peaks of B1 and A1 are 2 A and 2 sqrt(2) A at fs/4} -body {
    set input [ossizer::loop::sine 8192 -20 [expr {2e6 + 8e6 / 8192.0}] 8e6 1]
    set peaks [dict get [ossizer::loop::run $none $input -quantizer linear] peaks]
    list [format %.3f [dict get $peaks B1a]] [format %.3f [dict get $peaks B1b]] \
        [format %.3f [dict get $peaks A1a]] [format %.3f [dict get $peaks A1b]]
} -result {0.200 0.200 0.283 0.283}

test steps-hand {B1 steps by A1 each period, so its largest step is A1's peak} -body {
    set input [ossizer::loop::sine 8192 -20 [expr {2e6 + 8e6 / 8192.0}] 8e6 1]
    set result [ossizer::loop::run $none $input -quantizer linear]
    near [dict get $result steps B1a] [dict get $result peaks A1a] 1e-12
} -result 1

test peaks-greatest {a peak is the greatest magnitude, for a positive or a negative crest} -body {
    set up [dict get [ossizer::loop::run $none {0.5 0 0 0 0 0 0 0} -quantizer linear] peaks B1a]
    set down [dict get [ossizer::loop::run $none {-0.5 0 0 0 0 0 0 0} -quantizer linear] peaks B1a]
    list $up $down
} -result {0.5 0.5}

test seeds-fixed {the same seed gives the same input, another seed another} -body {
    set first [ossizer::loop::sine 16 -6 2.0003e6 8e6 3]
    list [expr {$first eq [ossizer::loop::sine 16 -6 2.0003e6 8e6 3]}] \
        [expr {$first eq [ossizer::loop::sine 16 -6 2.0003e6 8e6 4]}]
} -result {1 0}

test loop-ideal-dr {the 1-bit loop without errors against 15 M^5/(2 pi^4) at M = 400} -body {
    set fsig [expr {2e6 + 3 * 8e6 / 65536.0}]
    set input [ossizer::loop::sine 65536 -20 $fsig 8e6 1]
    set bits [dict get [ossizer::loop::run $none $input] bits]
    set loop_db [dict get [ossizer::dft::inband $bits 8e6 1e4 $fsig kaiser 20] dr_db]
    set ideal_db [expr {10.0 * log10([ossizer::dr_ideal 400])}]
    puts [format "    loop %.2f dB, (5) %.2f dB, difference %+.2f dB" $loop_db $ideal_db [expr {$loop_db - $ideal_db}]]
    expr {abs($loop_db - $ideal_db) < 6.0}
} -result 1

# In-band figures against a hand calculation: a tone of 0.5 is -6.02 dBFS,
# and a second tone of 1e-3 in the band is -60 dBFS of noise.
test inband-hand {a tone and an in-band spur give their powers} -body {
    set n 16384
    set fsig [expr {2e6 + 5 * 8e6 / $n}]
    set fspur [expr {2e6 - 20 * 8e6 / $n}]
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        lappend samples [expr {0.5 * sin(2 * acos(-1) * $fsig / 8e6 * $i + 0.3) \
            + 1e-3 * sin(2 * acos(-1) * $fspur / 8e6 * $i)}]
    }
    set figures [ossizer::dft::inband $samples 8e6 4e4 $fsig kaiser 20]
    list [dict get $figures band_bins] [dict get $figures signal_bins] \
        [format %.2f [dict get $figures signal_dbfs]] [format %.2f [dict get $figures noise_dbfs]]
} -result {81 15 -6.02 -60.00}

test fft-direct {the FFT equals a direct DFT of 16 points} -body {
    set re {}
    for {set i 0} {$i < 16} {incr i} {
        lappend re [expr {cos(0.7 * $i) + 0.2 * $i}]
    }
    lassign [ossizer::dft::fft $re [lrepeat 16 0.0]] fr fi
    set worst 0.0
    for {set k 0} {$k < 16} {incr k} {
        set dr 0.0
        set di 0.0
        for {set i 0} {$i < 16} {incr i} {
            set dr [expr {$dr + [lindex $re $i] * cos(2 * acos(-1) * $k * $i / 16)}]
            set di [expr {$di - [lindex $re $i] * sin(2 * acos(-1) * $k * $i / 16)}]
        }
        set worst [expr {max($worst, hypot($dr - [lindex $fr $k], $di - [lindex $fi $k]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test fft-wanted {an FFT cut to a few bins gives those bins exactly as the whole FFT} -body {
    set re {}
    set im {}
    for {set i 0} {$i < 64} {incr i} {
        lappend re [expr {sin(0.3 * $i) + 0.01 * $i}]
        lappend im [expr {cos(1.1 * $i)}]
    }
    lassign [ossizer::dft::fft $re $im] whole_re whole_im
    lassign [ossizer::dft::fft $re $im {5 31 32 63}] cut_re cut_im
    lmap k {5 31 32 63} {
        expr {[lindex $cut_re $k] == [lindex $whole_re $k] && [lindex $cut_im $k] == [lindex $whole_im $k]}
    }
} -result {1 1 1 1}

test fft-wanted-outside {a wanted bin past the last one or garbled is refused} -body {
    set zeros [lrepeat 16 0.0]
    list [catch {ossizer::dft::fft $zeros $zeros {15}}] \
        [catch {ossizer::dft::fft $zeros $zeros {16}} message] $message \
        [catch {ossizer::dft::fft $zeros $zeros {-1}}] \
        [catch {ossizer::dft::fft $zeros $zeros {3x}}]
} -result {0 1 {bin '16' lies outside an FFT of 16 points} 1 1}

test real-bins-direct {the bins of a real record equal a direct DFT, in both halves of the band} -body {
    set x {}
    for {set i 0} {$i < 32} {incr i} {
        lappend x [expr {cos(0.7 * $i) + 0.2 * $i - 0.01 * $i * $i}]
    }
    set worst 0.0
    foreach {first last} {0 16 5 9 16 16} {
        lassign [ossizer::dft::real_bins $x $first $last] fr fi
        for {set k $first} {$k <= $last} {incr k} {
            set dr 0.0
            set di 0.0
            for {set i 0} {$i < 32} {incr i} {
                set dr [expr {$dr + [lindex $x $i] * cos(2 * acos(-1) * $k * $i / 32)}]
                set di [expr {$di - [lindex $x $i] * sin(2 * acos(-1) * $k * $i / 32)}]
            }
            set got [expr {$k - $first}]
            set worst [expr {max($worst, hypot($dr - [lindex $fr $got], $di - [lindex $fi $got]))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test real-bins-range {bins past n/2, below 0 or reversed, and a record of odd length are refused} -body {
    set x [lrepeat 16 1.0]
    list [catch {ossizer::dft::real_bins $x 0 8}] [catch {ossizer::dft::real_bins $x 0 9}] \
        [catch {ossizer::dft::real_bins $x -1 3}] [catch {ossizer::dft::real_bins $x 5 4}] \
        [catch {ossizer::dft::real_bins [lrepeat 15 1.0] 0 3}]
} -result {0 1 1 1 1}

test window-mirror {windows made by halves equal the direct formula at odd and even lengths} -body {
    set worst 0.0
    foreach n {7 8} {
        set kaiser [ossizer::dft::window kaiser $n 20]
        set hann [ossizer::dft::window hann $n 0]
        for {set i 0} {$i < $n} {incr i} {
            set t [expr {2.0 * $i / ($n - 1) - 1.0}]
            set direct [expr {[ossizer::dft::bessel_i0 [expr {20.0 * sqrt(max(0.0, 1.0 - $t * $t))}]] / [ossizer::dft::bessel_i0 20]}]
            set worst [expr {max($worst, abs([lindex $kaiser $i] - $direct))}]
            set direct [expr {0.5 - 0.5 * cos(2.0 * acos(-1) * $i / ($n - 1))}]
            set worst [expr {max($worst, abs([lindex $hann $i] - $direct))}]
        }
    }
    list [llength [ossizer::dft::window kaiser 7 20]] [llength [ossizer::dft::window rectangular 7 0]] \
        [expr {$worst < 1e-15}] [expr {[ossizer::dft::window kaiser 8 20] eq $kaiser}]
} -result {7 7 1 1}

test bessel {I0(1) from its series} -body {
    format %.12f [ossizer::dft::bessel_i0 1.0]
} -result 1.266065877752

test inband-lobe-edge {a tone whose lobe crosses the band edge is refused, one just inside is taken} -body {
    set n 16384
    set bin [expr {8e6 / $n}]
    set inside [expr {2e6 + 74 * $bin}]
    set across [expr {2e6 + 75 * $bin}]
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        lappend samples [expr {0.5 * sin(2 * acos(-1) * $inside / 8e6 * $i) + 1e-3 * cos(acos(-1) / 2 * $i)}]
    }
    list [catch {ossizer::dft::inband $samples 8e6 8e4 $inside kaiser 20}] \
        [catch {ossizer::dft::inband $samples 8e6 8e4 $across kaiser 20} message] \
        [string match {*crosses the band edge*} $message]
} -result {0 1 1}

test inband-not-power-of-2 {a record of 1000 samples is refused} -body {
    catch {ossizer::dft::inband [lrepeat 1000 1.0] 8e6 1e4 2e6 kaiser 20} message
    set message
} -result {the record must hold a power of 2 samples (16 or more), not 1000}

test inband-tone-outside {a tone outside the band is refused} -body {
    catch {ossizer::dft::inband [lrepeat 1024 1.0] 8e6 1e4 2.1e6 kaiser 20} message
    string match {the signal at 2.1e+06 Hz lies outside*} $message
} -result 1

test inband-garbled {a sample that is not a number is refused} -body {
    set samples [lreplace [lrepeat 4096 1.0] 7 7 x]
    catch {ossizer::dft::inband $samples 8e6 1e5 2e6 kaiser 20} message
    set message
} -result {the record holds a sample that is not a number: 'x'}

test inband-no-noise {a record of zeros gives no DR} -body {
    catch {ossizer::dft::inband [lrepeat 4096 0.0] 8e6 1e5 2e6 kaiser 20} message
    set message
} -result {the band holds no noise power, so no SNR or DR can be given}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
