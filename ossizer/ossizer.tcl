# ossizer package

package require Tcl 8.6

namespace eval ::ossizer {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
    variable error_names {eps_s eps_g eps_q eps_F eps_FB eps_gF eps_gFB}
}

foreach part {spec eq7 loop dft cli} {
    source [file join $::ossizer::home $part.tcl]
}

namespace eval ::ossizer {
    namespace export budget dr epsg loop ntf inband
    namespace ensemble create -prefixes 0 -map {
        budget ::ossizer::cli::budget
        dr     ::ossizer::cli::dr
        epsg   ::ossizer::cli::epsg
        loop   ::ossizer::cli::loop
        ntf    ::ossizer::cli::ntf
        inband ::ossizer::cli::inband
    }
}

package provide ossizer 0.1
