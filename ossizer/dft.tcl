# In-band power by DFT bins

namespace eval ::ossizer::dft {
    variable windows {kaiser hann rectangular}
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
proc ::ossizer::dft::window {kind n beta} {
    set w {}
    switch -- $kind {
        kaiser {
            set scale [bessel_i0 $beta]
            for {set i 0} {$i < $n} {incr i} {
                set t [expr {2.0 * $i / ($n - 1) - 1.0}]
                lappend w [expr {[bessel_i0 [expr {$beta * sqrt(max(0.0, 1.0 - $t * $t))}]] / $scale}]
            }
        }
        hann {
            for {set i 0} {$i < $n} {incr i} {
                lappend w [expr {0.5 - 0.5 * cos(2.0 * acos(-1) * $i / ($n - 1))}]
            }
        }
        rectangular {
            set w [lrepeat $n 1.0]
        }
        default {
            error "unknown window '$kind' (kaiser, hann or rectangular)"
        }
    }
    return $w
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
proc ::ossizer::dft::fft {re im} {
    set n [llength $re]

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
        for {set k 0} {$k < $half} {incr k} {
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
    foreach value $samples {
        if {![::ossizer::is_number $value]} {
            error "the record holds a sample that is not a number: '$value'"
        }
    }

    # Windowed transform
    set w [window $window $n $beta]
    set power 0.0
    set re {}
    foreach x $samples weight $w {
        lappend re [expr {$x * $weight}]
        set power [expr {$power + $weight * $weight}]
    }
    lassign [fft $re [lrepeat $n 0.0]] re im
    set scale [expr {2.0 / ($n * $power)}]

    # Sum the bins of the band
    set centre [expr {$n / 4}]
    set reach [expr {int(floor($bw / 2.0 * $n / $fs))}]
    set tone [expr {int(round($fsig * $n / $fs))}]
    set lobe [lobe $window $beta]
    set signal 0.0
    set noise 0.0
    set band_bins 0
    set signal_bins 0
    for {set k [expr {$centre - $reach}]} {$k <= $centre + $reach} {incr k} {
        set p [expr {$scale * ([lindex $re $k] ** 2 + [lindex $im $k] ** 2)}]
        incr band_bins
        if {abs($k - $tone) <= $lobe} {
            set signal [expr {$signal + $p}]
            incr signal_bins
        } else {
            set noise [expr {$noise + $p}]
        }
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
