# Hand check of the si_memcell supply current
#
#   tclsh tests/optable/handcheck.tcl PARAMS RESULT
#
# Sums the designed branch currents of the VDD pin at zero input and
# compares them with the simulated I(VDD) of one corner, within 5 %.

proc fail {message} {
    puts stderr "handcheck: $message"
    puts "0 passed, 1 failed"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: handcheck.tcl PARAMS RESULT"
}
lassign $argv paramsFile resultFile

source [file join [file dirname [info script]] .. .. xschem params.tcl]
if {[catch {open $paramsFile} channel]} {
    fail "cannot read $paramsFile"
}
if {[catch {::memcell::parse [read $channel] $paramsFile} rows]} {
    fail $rows
}
close $channel

proc count {rows role column} {
    if {![dict exists $rows $role]} {
        fail "no row $role"
    }
    return [dict get $rows $role $column]
}

# Size of a device as W/L times its count
proc ratio {rows role} {
    expr {[count $rows $role w] * [count $rows $role nf] * [count $rows $role m] / double([count $rows $role l])}
}

# Mirror a bias current into a role
proc mirrored {rows role diode current} {
    expr {$current * [ratio $rows $role] / [ratio $rows $diode]}
}

# Designed currents in uA
set bias 5.0
set J 20.0
set source [mirrored $rows source biasp $bias]
set regulator [mirrored $rows regload biasn $bias]
set reference [mirrored $rows cmref biasn $bias]
set sense [expr {2 * $J * [ratio $rows sense] / [ratio $rows memory]}]
set mirror [mirrored $rows cmmirror cmdiode [expr {$reference - $sense}]]
set cascodes [expr {[mirrored $rows casngen biasp $bias] + [mirrored $rows caspgen biasn $bias]}]
set hand [expr {2 * $J + 2 * $source + 2 * $regulator + $reference + $mirror + $cascodes + $bias}]

if {[catch {open $resultFile} channel]} {
    fail "cannot read $resultFile"
}
set simulated ""
foreach line [split [read $channel] \n] {
    if {[lindex $line 0] eq "zero" && [lindex $line 1] eq "idd"} {
        set simulated [expr {[lindex $line 2] * 1e6}]
    }
}
close $channel
if {$simulated eq ""} {
    fail "no zero-input idd in $resultFile"
}

set error [expr {($simulated - $hand) / $hand}]
puts [format "handcheck: hand %.1f uA, simulated %.1f uA, %+.1f %%" $hand $simulated [expr {100 * $error}]]
if {abs($error) > 0.05} {
    puts "0 passed, 1 failed"
    exit 1
}
puts "1 passed, 0 failed"
