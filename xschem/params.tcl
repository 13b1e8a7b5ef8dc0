# Cell size readers

namespace eval ::params {}
namespace eval ::memcell {
    variable file [file join [file dirname [file normalize [info script]]] si_memcell.params]
    variable rows [dict create]
    variable text {}
    variable errors {}
}
namespace eval ::bias {
    variable file [file join [file dirname [file normalize [info script]]] si_bias.params]
    variable rows [dict create]
    variable text {}
    variable errors {}
}
namespace eval ::resonator {
    variable file [file join [file dirname [file normalize [info script]]] si_resonator.params]
    variable rows [dict create]
    variable text {}
    variable errors {}
}

# Let the sizing netlist a candidate from its own parameter file
if {[info exists ::env(MEMCELL_PARAMS)] && $::env(MEMCELL_PARAMS) ne {}} {
    set ::memcell::file [file normalize $::env(MEMCELL_PARAMS)]
}
if {[info exists ::env(BIAS_PARAMS)] && $::env(BIAS_PARAMS) ne {}} {
    set ::bias::file [file normalize $::env(BIAS_PARAMS)]
}
if {[info exists ::env(RESONATOR_PARAMS)] && $::env(RESONATOR_PARAMS) ne {}} {
    set ::resonator::file [file normalize $::env(RESONATOR_PARAMS)]
}

# Parse params text into a dict: role -> {w l nf m}
proc ::params::parse {text path} {
    set rows [dict create]
    set number {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "$path:$lineno: expected 'role w l nf m', found [llength $fields] fields: $line"
        }
        lassign $fields role w l nf m

        # Check every field before it reaches a netlist
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $role]} {
            error "$path:$lineno: bad role name '$role'"
        }
        foreach name {w l} {
            set value [set $name]
            if {![regexp $number $value] || !([scan $value %g] > 0 && [scan $value %g] < Inf)} {
                error "$path:$lineno: $role $name = '$value' is not a positive number"
            }

            # Scan to a double because Tcl reads 08 as a bad octal integer
            set $name [scan $value %g]
        }
        foreach {name value} [list nf $nf m $m] {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                error "$path:$lineno: $role $name = '$value' is not a positive integer"
            }
        }
        if {[dict exists $rows $role]} {
            error "$path:$lineno: role '$role' is given twice"
        }
        dict set rows $role [dict create w $w l $l nf $nf m $m]
    }
    if {[dict size $rows] == 0} {
        error "$path: no size rows"
    }
    return $rows
}

# Print a number without float noise (0.42*3 gives 1.26, not 1.2599999999999998)
proc ::params::number {value} {
    return [format %.10g $value]
}

# Read a cell's params file on every lookup and parse it again when it has changed
proc ::params::load {cell} {
    upvar #0 ::${cell}::file file ::${cell}::rows rows ::${cell}::text text
    if {![file isfile $file] || [catch {open $file r} channel]} {
        set text {}
        error "$file: params file not found or not readable"
    }
    set now [read $channel]
    close $channel
    if {$now ne $text} {
        set text {}
        set rows [parse $now $file]
        set text $now
    }
    return $rows
}

# Look up one size of a role: W (total width w*nf), w (one finger, the MIM width), L, nf or m
proc ::params::size {cell role field} {
    upvar #0 ::${cell}::file file
    set rows [load $cell]
    if {![dict exists $rows $role]} {
        error "$file: no row for role '$role'"
    }
    set row [dict get $rows $role]
    switch -exact -- $field {
        W {return [number [expr {[dict get $row w] * [dict get $row nf]}]]}
        w {return [number [dict get $row w]]}
        L {return [number [dict get $row l]]}
        nf {return [dict get $row nf]}
        m {return [dict get $row m]}
        default {error "unknown size field '$field' for role '$role' (use W, w, L, nf or m)"}
    }
}

# Return a size to an attribute and record a failed lookup
proc ::params::lookup {cell command role field} {
    if {[catch {size $cell $role $field} result]} {
        lappend ::${cell}::errors $result
        # xschem catches errors inside tcleval() and writes '?' into the
        # netlist, so the message is printed here for netlist.sh to find.
        if {[info commands xschem] ne {}} {
            puts stderr "$command error: $result"
        }
        error $result
    }
    return $result
}

# Keep the names that the benches, the sizing and the layout call
interp alias {} ::memcell::parse {} ::params::parse
interp alias {} ::memcell::number {} ::params::number
interp alias {} ::memcell::load {} ::params::load memcell
interp alias {} ::memcell::size {} ::params::size memcell

# Sizes of si_memcell, as in W="tcleval([memcell_size memory W])"
proc memcell_size {role field} {
    return [::params::lookup memcell memcell_size $role $field]
}

# Sizes of si_bias, as in W="tcleval([bias_size corediode W])"
proc bias_size {role field} {
    return [::params::lookup bias bias_size $role $field]
}

# Sizes of si_resonator, as in W="tcleval([resonator_size steer W])"
proc resonator_size {role field} {
    return [::params::lookup resonator resonator_size $role $field]
}

# Read a copy set: variant, copy, weight, kind and the two ports of each copy
#   weights lists the weight names that the scaled loop defines
proc ::params::copies {path weights} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set copies {}
    set names {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "$path:$lineno: expected 'variant copy weight kind port_p port_n', found: $line"
        }
        lassign $fields variant copy weight kind port_p port_n
        if {![regexp {^si_memcell_([a-z0-9]+)$} $variant -> short]} {
            error "$path:$lineno: a variant is named si_memcell_NAME, not $variant"
        }
        if {![regexp {^[a-z][a-z0-9]*$} $copy] || $copy in $names} {
            error "$path:$lineno: bad or repeated copy name $copy"
        }
        if {$weight ni $weights} {
            error "$path:$lineno: unknown weight $weight, which must be one of [join $weights {, }]"
        }
        if {$kind ni {fixed damped}} {
            error "$path:$lineno: kind $kind is neither fixed nor damped"
        }
        foreach port [list $port_p $port_n] {
            if {![regexp {^[A-Z][A-Z0-9]*$} $port] || $port in {VDD VSS INP INN PHI PHIB IBN IBP RST}} {
                error "$path:$lineno: bad port name $port"
            }
        }
        lappend names $copy
        lappend copies [dict create variant $variant short $short copy $copy weight $weight kind $kind ports [list $port_p $port_n]]
    }
    if {[llength $copies] == 0} {
        error "$path holds no copies"
    }
    return $copies
}
