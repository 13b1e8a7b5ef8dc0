# Tables of the damping candidates

proc fail {message} {
    puts stderr "damping_table: FAIL: $message"
    exit 1
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/resonator/damping_table.tcl OUT"
    puts stderr "  OUT holds the runs of doc/resonator/damping.sh cm and copy for every candidate and corner."
    exit 1
}
set out [lindex $argv 0]
set candidates {undamped damped crossed gain032}
set corners {tt ss ff}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the figures of signoff's line for the bench resonator_cm
proc cm_figures {path} {
    set text [slurp $path]
    if {![regexp -line {^resonator_cm \S+ fs=\S+: (.*)$} $text -> list]} {
        fail "$path holds no figures of resonator_cm"
    }
    set figures [dict create]
    foreach item [split $list ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![string is double -strict $value]} {
            fail "$path: garbled figure '$item'"
        }
        dict set figures $name $value
    }
    foreach name {res_cm_settle_cycles res_idd_ua memory_a1a_final_ua memory_a1b_final_ua memory_b1a_final_ua memory_b1b_final_ua} {
        if {![dict exists $figures $name]} {
            fail "$path holds no $name"
        }
    }
    return $figures
}

# Read the NAME = VALUE lines of doc/resonator/feedback_copy.tcl
proc copy_figures {path} {
    set figures [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name {ratio_error_pct g_ofb_ns copy_cm_gain copy_supply_ua gate_white_v2 gate_white_extra_pct
            copy_own_referred_a2hz ratio_error_half_pct g_ofb_half_ns s_cell} {
        if {![dict exists $figures $name]} {
            fail "$path holds no $name"
        }
    }
    return $figures
}

# Read every run before anything is printed
set runs [dict create]
foreach candidate $candidates {
    foreach corner $corners {
        dict set runs $candidate $corner cm [cm_figures [file join $out cm_${candidate}_$corner.txt]]
        dict set runs $candidate $corner copy [copy_figures [file join $out copy_${candidate}_$corner.txt]]
    }
}

puts "| Candidate | Corner | res_cm_settle_cycles | Held common mode, final (uA) | res_idd_ua | Ratio error of the copy (%) | g_oFB (nS) | Copy's common-mode gain | Copy's supply (uA) | Gate noise of the damping's devices (%) | Copy's own noise at the next input (A^2/Hz) | Wake run with RST low latches | Runs |"
puts "|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---|---|"
foreach candidate $candidates {
    foreach corner $corners {
        set cm [dict get $runs $candidate $corner cm]
        set copy [dict get $runs $candidate $corner copy]
        set held {}
        foreach cell {a1a a1b b1a b1b} {
            lappend held [format %.1f [dict get $cm memory_${cell}_final_ua]]
        }
        puts [format "| %s | %s | %d | %s | %.0f | %+.2f | %.0f | %+.3f | %.1f | %.2f | %.2g | see wake runs | `cm %s %s`, `copy %s %s` |" \
            $candidate $corner [expr {round([dict get $cm res_cm_settle_cycles])}] [join $held ", "] \
            [dict get $cm res_idd_ua] [dict get $copy ratio_error_pct] [dict get $copy g_ofb_ns] \
            [dict get $copy copy_cm_gain] [dict get $copy copy_supply_ua] [dict get $copy gate_white_extra_pct] \
            [dict get $copy copy_own_referred_a2hz] $candidate $corner $candidate $corner]
    }
}
puts ""
puts "| Candidate | Corner | Ratio error at J/2 (%) | g_oFB at J/2 (nS) | White gate noise (V^2) | S_cell (A^2/Hz) |"
puts "|---|---|---:|---:|---:|---:|"
foreach candidate $candidates {
    foreach corner $corners {
        set copy [dict get $runs $candidate $corner copy]
        puts [format "| %s | %s | %+.2f | %.0f | %.3g | %.3g |" $candidate $corner [dict get $copy ratio_error_half_pct] \
            [dict get $copy g_ofb_half_ns] [dict get $copy gate_white_v2] [dict get $copy s_cell]]
    }
}
