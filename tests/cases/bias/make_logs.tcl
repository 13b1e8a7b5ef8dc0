# Made-up logs of the bias bench
#
#   tclsh tests/cases/bias/make_logs.tcl    (rewrites every *.log.txt beside it)

set folder [file dirname [file normalize [info script]]]
set outputs {ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibn7 ibn8 ibnd ibnq ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibp7 ibp8 ibpd ibpq}
set cycles 48

# Final currents in uA: ibn rising from 5.00 and ibp falling from 4.99, or all at 5
proc spread {order} {
    set finals [dict create]
    set index 0
    foreach name $::outputs {
        set step [expr {$index % 10}]
        if {$order eq "reversed"} {
            set step [expr {9 - $step}]
        }
        if {[string is double -strict $order]} {
            dict set finals $name $order
        } elseif {$order eq "flat"} {
            dict set finals $name 5.0
        } elseif {[string match ibn* $name]} {
            dict set finals $name [expr {5.0 + 0.01 * $step}]
        } else {
            dict set finals $name [expr {4.99 - 0.01 * $step}]
        }
        incr index
    }
    return $finals
}

proc line {name value} {
    format "%-20s=  %s" $name $value
}

proc header {text} {
    return "* made-up ngspice log of the bias bench, $text\n* written by tests/cases/bias/make_logs.tcl; do not edit\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000"
}

# Log of the EN-step run
#   options: finals, off {name cycle fraction ...}, idd_pd, en_rise, biasok_last, rises, drop, garble {name text}
proc enable_log {path text options} {
    set settings [dict merge [dict create finals [spread rising] off {} idd_pd -4e-09 en_rise 1.255e-07 \
        biasok_last 2.155e-07 rises 1 drop {} garble {}] $options]
    dict with settings {}
    set lines [list [header $text]]
    lappend lines "[line idd_pd [format %e $idd_pd]] from=  2.500000e-08 to=  1.150000e-07"
    lappend lines [line en_rise [format %e $en_rise]] [line biasok_last [format %e $biasok_last]]
    for {set cycle 0} {$cycle <= $::cycles} {incr cycle} {
        foreach name [concat $::outputs idd] {
            if {$name eq "idd"} {
                set value [expr {$cycle == 0 ? -4e-9 : -60e-6}]
            } else {
                set value [expr {$cycle == 0 ? 0.0 : 1e-6 * [dict get $finals $name]}]
            }
            foreach {which at fraction} $off {
                if {$which eq $name && $at + 1 == $cycle} {
                    set value [expr {$value * (1 + $fraction)}]
                }
            }
            set key ${name}_$cycle
            if {$key in $drop} {
                continue
            }
            set printed [format %e $value]
            if {[dict exists $garble $key]} {
                set printed [dict get $garble $key]
            }
            lappend lines "$key = $printed"
        }
    }
    lappend lines "biasok_rises = [format %e $rises]"
    write $path [join $lines \n]
}

# Log of the ramp run, each end current a fraction off the final of the rising spread
proc ramp_log {path text options} {
    set settings [dict merge [dict create off {} biasok_end 1.8 rises 1 drop {} garble {}] $options]
    dict with settings {}
    set finals [spread rising]
    set lines [list [header $text]]
    foreach name $::outputs {
        set value [expr {1e-6 * [dict get $finals $name]}]
        foreach {which fraction} $off {
            if {$which eq $name} {
                set value [expr {$value * (1 + $fraction)}]
            }
        }
        set key ${name}_end
        if {$key in $drop} {
            continue
        }
        set printed [format %.9e $value]
        if {[dict exists $garble $key]} {
            set printed [dict get $garble $key]
        }
        lappend lines "[line $key $printed] from=  1.150000e-05 to=  1.200000e-05"
    }
    lappend lines [line biasok_end [format %e $biasok_end]] "biasok_rises = [format %e $rises]"
    write $path [join $lines \n]
}

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# EN-step runs
set cases {
    good {outputs spread, ibn3 settles last at cycle 2 and ibp7 at cycle 1} {off {ibn3 2 0.01 ibp7 1 -0.01}}
    reversed {spread reversed, ibp7 settles last at cycle 2 and ibn3 at cycle 1} {finals reversed off {ibn3 1 0.01 ibp7 2 -0.01}}
    out_past {ibn5 at 5.5006 uA, 10.012 % high} {finals flat set {ibn5 5.5006}}
    out_inside {ibn5 at 5.4994 uA, 9.988 % high} {finals flat set {ibn5 5.4994}}
    out_negative {ibp2 at 4.4994 uA, 10.012 % low, and ibn1 at 5.3 uA} {finals flat set {ibp2 4.4994 ibn1 5.3}}
    level_past {every output at 5.5006 uA, a level 10.012 % high} {finals 5.5006}
    level_inside {every output at 5.4994 uA, a level 9.988 % high} {finals 5.4994}
    level_negative {every output at 4.4994 uA, a level 10.012 % low} {finals 4.4994}
    settle_past {ibn1 0.6 % off in cycle 4 after EN} {off {ibn1 4 0.006}}
    settle_inside {ibn1 0.6 % off in cycle 3 after EN} {off {ibn1 3 0.006}}
    settle_band {ibpq 0.49 % off in cycle 20 after EN, inside the band} {off {ibpq 20 -0.0049}}
    pd_past {1000.5 nA with EN low} {idd_pd -1.0005e-06}
    missing {the sample ibp4_17 missing} {drop ibp4_17}
    garbled {the sample ibn2_30 garbled} {garble {ibn2_30 5.000000e-06.2}}
    en_late {EN rising after the first sample after it} {en_rise 2.6e-07}
    biasok_none {BIASOK never rising} {rises 0}
}
foreach {name text options} $cases {
    if {[dict exists $options finals]} {
        set finals [spread [dict get $options finals]]
        if {[dict exists $options set]} {
            set finals [dict merge $finals [dict get $options set]]
            dict unset options set
        }
        dict set options finals $finals
    }
    enable_log [file join $folder $name.log.txt] $text $options
    puts "make_logs: $name.log.txt"
}

# Ramp runs against the finals of good.log.txt
set cases {
    ramp_good {ibp5 0.3 % high at the end} {off {ibp5 0.003}}
    ramp_past {ibn2 0.501 % high, ibpq 0.2 % high} {off {ibn2 0.00501 ibpq 0.002}}
    ramp_negative {ibn1 0.3 % low, ibpd 0.501 % low} {off {ibn1 -0.003 ibpd -0.00501}}
    ramp_low {BIASOK low at the end} {biasok_end 0.02}
    ramp_missing {ibn8_end missing} {drop ibn8_end}
    ramp_garbled {ibp1_end garbled} {garble {ibp1_end 4.99e-06e}}
}
foreach {name text options} $cases {
    ramp_log [file join $folder $name.log.txt] $text $options
    puts "make_logs: $name.log.txt"
}
