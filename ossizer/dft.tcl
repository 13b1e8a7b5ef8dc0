# In-band power by DFT bins

namespace eval ::ossizer::dft {
    variable windows {kaiser hann rectangular}
    variable kept_windows
    array set kept_windows {}
}

# Modified Bessel function I0 by its power series
proc ::ossizer::dft::bessel_i0 {x} {
    set sum 1.0
    set term 1.0
    set quarter [expr {$x * $x / 4.0}]
    for {set k 1} {$k < 500} {incr k} {
        set term [expr {$term * $quarter / ($k * $k)}]
        set sum [expr {$sum + $term}]
        if {$term < 1e-17 * $sum} {
            break
        }
    }
    return $sum
}

# Symmetric window of n points
#
# A window is kept once made, because a run of several records of one length
# needs the same window every time and the Kaiser window costs a Bessel series
# per point.
proc ::ossizer::dft::window {kind n beta} {
    variable kept_windows
    set key [list $kind $n $beta]
    if {[info exists kept_windows($key)]} {
        return $kept_windows($key)
    }

    # Make the first half and centre, then mirror it
    set w {}
    set first [expr {($n + 1) / 2}]
    switch -- $kind {
        kaiser {
            set scale [bessel_i0 $beta]
            for {set i 0} {$i < $first} {incr i} {
                set t [expr {2.0 * $i / ($n - 1) - 1.0}]
                lappend w [expr {[bessel_i0 [expr {$beta * sqrt(max(0.0, 1.0 - $t * $t))}]] / $scale}]
            }
        }
        hann {
            for {set i 0} {$i < $first} {incr i} {
                lappend w [expr {0.5 - 0.5 * cos(2.0 * acos(-1) * $i / ($n - 1))}]
            }
        }
        rectangular {
            set w [lrepeat $first 1.0]
        }
        default {
            error "unknown window '$kind' (kaiser, hann or rectangular)"
        }
    }
    lappend w {*}[lreverse [lrange $w 0 [expr {$n / 2 - 1}]]]
    set kept_windows($key) $w
}

# Bins on each side of a tone's centre that hold its main lobe
proc ::ossizer::dft::lobe {kind beta} {
    switch -- $kind {
        kaiser {
            return [expr {int(ceil(sqrt(1.0 + ($beta / acos(-1)) ** 2)))}]
        }
        hann {
            return 2
        }
        rectangular {
            return 1
        }
    }
    error "unknown window '$kind'"
}

# Radix-2 complex FFT of two lists, the real and imaginary parts
#
# Given a list of wanted bins, only the butterflies that lead to them are done
# and every other bin is left unfinished. Stage by stage these are the indices
# of the wanted bins modulo half the span, so a narrow band skips nearly all of
# the later stages.
proc ::ossizer::dft::fft {re im {wanted {}}} {
    set n [llength $re]
    foreach bin $wanted {
        if {![string is integer -strict $bin] || $bin < 0 || $bin >= $n} {
            error "bin '$bin' lies outside an FFT of $n points"
        }
    }

    # Reorder by bit-reversed index
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $t
            set t [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} {
            set j [expr {$j - $k}]
            set k [expr {$k >> 1}]
        }
        set j [expr {$j + $k}]
    }

    # Butterflies, one stage at a time
    set pi [expr {acos(-1)}]
    for {set span 2} {$span <= $n} {set span [expr {$span * 2}]} {
        set half [expr {$span / 2}]
        set angle [expr {-2.0 * $pi / $span}]
        if {[llength $wanted]} {
            set indices [lsort -integer -unique [lmap bin $wanted {expr {$bin % $half}}]]
        } else {
            set indices {}
            for {set k 0} {$k < $half} {incr k} {
                lappend indices $k
            }
        }
        foreach k $indices {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set i $k} {$i < $n} {incr i $span} {
                set p [expr {$i + $half}]
                set xr [lindex $re $p]
                set xi [lindex $im $p]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $i]
                set ui [lindex $im $i]
                lset re $p [expr {$ur - $tr}]
                lset im $p [expr {$ui - $ti}]
                lset re $i [expr {$ur + $tr}]
                lset im $i [expr {$ui + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Bins first to last of the DFT of a real record of even length n
#
# The even samples go in as the real part and the odd ones as the imaginary
# part of a complex FFT of n/2 points, whose bins Z[k] and Z[n/2 - k] are then
# split into the transforms E and O of the two halves: X[k] = E[k] + W^k O[k],
# with E = (Z[k] + Z*[n/2 - k])/2, O = -j (Z[k] - Z*[n/2 - k])/2 and
# W = e^(-2 pi j/n).
proc ::ossizer::dft::real_bins {x first last} {
    set n [llength $x]
    set half [expr {$n / 2}]
    if {$n < 2 || $n % 2 || $first < 0 || $last > $half || $first > $last} {
        error "bins $first to $last do not lie within 0 to $half of a real record of $n samples"
    }
    set zr {}
    set zi {}
    foreach {even odd} $x {
        lappend zr $even
        lappend zi $odd
    }
    set wanted {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend wanted [expr {$k % $half}] [expr {($half - $k) % $half}]
    }
    lassign [fft $zr $zi $wanted] zr zi

    # Split the bins asked for, taking Z[n/2] as Z[0]
    set pi [expr {acos(-1)}]
    set re {}
    set im {}
    for {set k $first} {$k <= $last} {incr k} {
        set ar [lindex $zr [expr {$k % $half}]]
        set ai [lindex $zi [expr {$k % $half}]]
        set br [lindex $zr [expr {($half - $k) % $half}]]
        set bi [expr {-[lindex $zi [expr {($half - $k) % $half}]]}]
        set er [expr {($ar + $br) / 2.0}]
        set ei [expr {($ai + $bi) / 2.0}]
        set or [expr {($ai - $bi) / 2.0}]
        set oi [expr {($br - $ar) / 2.0}]
        set wr [expr {cos(2.0 * $pi * $k / $n)}]
        set wi [expr {-sin(2.0 * $pi * $k / $n)}]
        lappend re [expr {$er + $wr * $or - $wi * $oi}]
        lappend im [expr {$ei + $wr * $oi + $wi * $or}]
    }
    return [list $re $im]
}

# Check a record length, band, tone and window before any work
proc ::ossizer::dft::check_band {n fs bw fsig window beta} {
    variable windows
    if {$n < 16 || ($n & ($n - 1)) != 0} {
        error "the record must hold a power of 2 samples (16 or more), not $n"
    }
    foreach {name value} [list fs $fs bw $bw "signal frequency" $fsig beta $beta] {
        if {![::ossizer::is_number $value]} {
            error "the $name is not a number: '$value'"
        }
    }
    if {$fs <= 0 || $bw <= 0 || $bw >= $fs / 2.0} {
        error "the band of $bw Hz does not fit at fs/4 of fs = $fs Hz"
    }
    if {abs($fsig - $fs / 4.0) > $bw / 2.0} {
        error "the signal at [format %g $fsig] Hz lies outside fs/4 +- bw/2 ($n samples, fs = [format %g $fs] Hz, bw = [format %g $bw] Hz)"
    }
    if {$window ni $windows} {
        error "unknown window '$window' (kaiser, hann or rectangular)"
    }
    set reach [expr {int(floor($bw / 2.0 * $n / $fs))}]
    set tone [expr {int(round($fsig * $n / $fs))}]
    set lobe [lobe $window $beta]
    if {$reach <= $lobe} {
        error "the tone's main lobe ($lobe bins each side) covers the whole band of [expr {2 * $reach + 1}] bins, so no noise bin is left; use more samples"
    }
    if {$tone - $lobe < $n / 4 - $reach || $tone + $lobe > $n / 4 + $reach} {
        error "the tone's main lobe ($lobe bins each side) crosses the band edge; move the tone towards fs/4 or use more samples"
    }
}

# Signal and noise power within fs/4 +- bw/2, in units of I_ref squared
#
# Powers are one-sided and normalised to the window's power, so a sine of
# amplitude A gives A^2/2 and white noise its variance. The bins of the tone's
# main lobe are left out of the noise.
proc ::ossizer::dft::inband {samples fs bw fsig window beta} {
    set n [llength $samples]
    check_band $n $fs $bw $fsig $window $beta

    # Check each distinct sample once, as a bit record holds only two
    foreach value [lsort -unique $samples] {
        if {![::ossizer::is_number $value]} {
            error "the record holds a sample that is not a number: '$value'"
        }
    }

    # Windowed transform of the band
    set w [window $window $n $beta]
    set power 0.0
    set windowed {}
    foreach x $samples weight $w {
        lappend windowed [expr {$x * $weight}]
        set power [expr {$power + $weight * $weight}]
    }
    set scale [expr {2.0 / ($n * $power)}]
    set centre [expr {$n / 4}]
    set reach [expr {int(floor($bw / 2.0 * $n / $fs))}]
    set low [expr {$centre - $reach}]
    lassign [real_bins $windowed $low [expr {$centre + $reach}]] re im

    # Sum the bins of the band
    set tone [expr {int(round($fsig * $n / $fs))}]
    set lobe [lobe $window $beta]
    set signal 0.0
    set noise 0.0
    set band_bins 0
    set signal_bins 0
    set k $low
    foreach bin_re $re bin_im $im {
        set p [expr {$scale * ($bin_re ** 2 + $bin_im ** 2)}]
        incr band_bins
        if {abs($k - $tone) <= $lobe} {
            set signal [expr {$signal + $p}]
            incr signal_bins
        } else {
            set noise [expr {$noise + $p}]
        }
        incr k
    }
    if {$noise <= 0} {
        error "the band holds no noise power, so no SNR or DR can be given"
    }
    if {$signal <= 0} {
        error "the band holds no signal power at $fsig Hz"
    }
    return [dict create samples $n window $window beta $beta \
        band_bins $band_bins signal_bins $signal_bins \
        signal $signal noise $noise \
        signal_dbfs [expr {10.0 * log10($signal / 0.5)}] \
        noise_dbfs [expr {10.0 * log10($noise / 0.5)}] \
        snr_db [expr {10.0 * log10($signal / $noise)}] \
        dr_db [expr {10.0 * log10(0.5 / $noise)}]]
}
