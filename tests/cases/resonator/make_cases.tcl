# Cases of the pole check of the undamped resonator
#   tclsh tests/cases/resonator/make_cases.tcl FOLDER

set here [file dirname [file normalize [info script]]]
set folder [lindex $argv 0]
if {$folder eq {}} {
    puts stderr "usage: tclsh make_cases.tcl FOLDER"
    exit 1
}

proc copy_text {from to} {
    file mkdir [file dirname $to]
    file copy -force $from $to
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Samples of two quantities, each a geometric decay onto a flat final value from cycle 40 on
proc decays {pole first second} {
    set rows [list "cycle memory_a1a cmfb_a1a"]
    for {set cycle 0} {$cycle < 48} {incr cycle} {
        set decay [expr {$cycle < 40 ? pow($pole, $cycle) : 0}]
        lappend rows [format "%d %.9g %.9g" $cycle [expr {2e-5 * (1 + $first * $decay)}] \
            [expr {0.6 * (1 + $second * $decay)}]]
    }
    return "[join $rows \n]\n"
}

# The recorded runs
copy_text [file join $here integrator_tt command.log.txt] [file join $folder integrator command.log]
copy_text [file join $here undamped_tt command.log.txt] [file join $folder recorded command.log]
copy_text [file join $here undamped_tt resonator samples.txt] [file join $folder recorded resonator samples.txt]

# Decays that the slow pole of the recorded g leaves outside the band until cycle 30
regexp -line {^cm_gain = (\S+)$} [read [set channel [open [file join $here integrator_tt command.log.txt]]]] -> gain
close $channel
set pole [expr {$gain * $gain * (2 + sqrt(3))}]
set amplitude [expr {0.005 * pow($pole, -28.5) / ($pole * $pole)}]
foreach {name cycles} {inside_low 21 past_low 20 inside_high 45 past_high 46} {
    write [file join $folder $name command.log] "res_cm_settle_cycles = $cycles\n"
    write [file join $folder $name resonator samples.txt] [decays $pole $amplitude [expr {$amplitude / 4}]]
}

# The larger decay in either quantity
write [file join $folder first_larger resonator samples.txt] [decays $pole $amplitude [expr {$amplitude / 4}]]
write [file join $folder second_larger resonator samples.txt] [decays $pole [expr {$amplitude / 4}] $amplitude]

# Garbled and missing inputs
write [file join $folder garbled_gain command.log] "cm_gain = 0.47x\n"
write [file join $folder garbled_cycles command.log] "res_cm_settle_cycles = seven\n"
copy_text [file join $here undamped_tt resonator samples.txt] [file join $folder garbled_cycles resonator samples.txt]
write [file join $folder garbled_samples command.log] "res_cm_settle_cycles = 7\n"
write [file join $folder garbled_samples resonator samples.txt] "cycle memory_a1a\n0 2e-5\n1 nan?\n"
write [file join $folder no_samples command.log] "res_cm_settle_cycles = 7\n"
write [file join $folder unstable command.log] "cm_gain = 0.6\n"
