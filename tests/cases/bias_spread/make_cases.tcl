# Made-up sample folders of the bias bench
#
#   tclsh tests/cases/bias_spread/make_cases.tcl FOLDER    (writes every case folder into FOLDER)

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/bias_spread/make_cases.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]

proc sample {root number value} {
    set path [file join $root tt_fs_8000000.0_sample_$number]
    file mkdir $path
    set channel [open [file join $path command.log] w]
    puts $channel "* made-up command log of the bias bench, written by tests/cases/bias_spread/make_cases.tcl"
    puts $channel "out_dev_pct = $value"
    puts $channel "level_dev_pct = 1.0"
    close $channel
}

# Each case: values by sample, with a few changed
set cases {
    inside {12 9.99}
    past {12 10.01}
    rising {3 7.0 29 8.0}
    falling {3 8.0 29 7.0}
    missing {drop 17}
    garbled {garble 5}
}
foreach {name changes} $cases {
    set root [file join $folder $name]
    file delete -force $root
    for {set number 1} {$number <= 30} {incr number} {
        set value 4.0
        if {[dict exists $changes drop] && [dict get $changes drop] == $number} {
            continue
        }
        if {[dict exists $changes garble] && [dict get $changes garble] == $number} {
            set value 4.0.1
        } elseif {[dict exists $changes $number]} {
            set value [dict get $changes $number]
        }
        sample $root $number $value
    }
    puts "make_cases: $name"
}
