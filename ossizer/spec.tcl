# Specification reader

package require json

namespace eval ::ossizer::spec {}

# Read a limits file, TOML through Python's tomllib or JSON made from it
proc ::ossizer::spec::read {path} {
    if {![file isfile $path]} {
        error "no specification file $path"
    }
    if {[file extension $path] eq ".toml"} {
        set convert {import json, sys, tomllib; json.dump(tomllib.load(open(sys.argv[1], "rb")), sys.stdout)}
        if {[catch {exec python3 -c $convert $path 2>@1} text]} {
            set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
            error "cannot read the specification $path: [string trim [lindex $lines end]]"
        }
    } else {
        set channel [open $path]
        set text [::read $channel]
        close $channel
    }
    if {[catch {json::json2dict $text} spec]} {
        error "the specification $path is not JSON"
    }
    if {![dict exists $spec spec]} {
        error "the specification $path has no spec rows"
    }
    return $spec
}

# Find one row of the specification by its name
proc ::ossizer::spec::row {spec name} {
    foreach row [dict get $spec spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            return $row
        }
    }
    error "the specification has no row $name"
}

# Read a number of a row, checked
proc ::ossizer::spec::number {row args} {
    set name [dict get $row name]
    if {![dict exists $row {*}$args]} {
        error "the specification row $name has no [join $args .]"
    }
    set value [dict get $row {*}$args]
    if {![::ossizer::is_number $value]} {
        error "the specification row $name has a garbled [join $args .]: $value"
    }
    return $value
}
