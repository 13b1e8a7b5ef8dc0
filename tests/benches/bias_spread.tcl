# Output spread of si_bias over the mismatch samples

namespace eval ::bias_spread {
    variable samples 30
}

proc ::bias_spread::slurp {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Limit of the row bias_out from the configuration
proc ::bias_spread::limit {config} {
    set text [slurp $config]
    if {![regexp {\[\[spec\]\]\s*\nname = "bias_out"\s*\n(?:[^\[]*?\n)*?max = ([0-9.eE+-]+)} $text -> max]} {
        error "$config holds no row bias_out with a max"
    }
    return $max
}

# out_dev_pct of every sample folder of the bias bench, by sample number
proc ::bias_spread::figures {folder} {
    variable samples
    if {![file isdirectory $folder]} {
        error "no bias run folder $folder; run signoff first"
    }
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder -type d *_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $path -> number]} {
            continue
        }
        set text [slurp [file join $path command.log]]
        if {![regexp -line {^out_dev_pct = (\S+)$} $text -> value] || ![string is double -strict $value]} {
            error "[file join $path command.log] holds no number out_dev_pct"
        }
        dict set found [scan $number %d] $value
    }
    for {set number 1} {$number <= $samples} {incr number} {
        if {![dict exists $found $number]} {
            error "no sample $number of $samples in $folder"
        }
    }
    if {[dict size $found] != $samples} {
        error "[dict size $found] samples in $folder, not $samples"
    }
    return $found
}

# Sample of the greatest deviation; the first listed wins a tie
proc ::bias_spread::worst {found} {
    set sample {}
    dict for {number value} $found {
        if {$sample eq {} || $value > [dict get $found $sample]} {
            set sample $number
        }
    }
    list $sample [dict get $found $sample]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh tests/benches/bias_spread.tcl FOLDER \[CONFIG\]"
        exit 1
    }
    lassign $::argv folder config
    if {$config eq {}} {
        set config signoff/si_bpdsm.toml
    }
    if {[catch {
        set max [::bias_spread::limit $config]
        set found [::bias_spread::figures $folder]
        lassign [::bias_spread::worst $found] sample value
    } message]} {
        puts "check: $message"
        puts "0 passed, 1 failed"
        exit 1
    }
    puts "bias_spread: greatest output deviation over $::bias_spread::samples samples is $value % (sample $sample), against $max % per output"
    if {$value > $max} {
        puts "FAIL bias_spread: an output of sample $sample lies $value % from 5 uA"
        puts "0 passed, 1 failed"
        exit 1
    }
    puts "1 passed, 0 failed"
}
