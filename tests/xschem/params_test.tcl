#!/usr/bin/env tclsh
# Cell params reader tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root xschem params.tcl]

set work [file join $root build tests xschem params]
file delete -force $work
file mkdir $work
set passed 0
set failed 0

set good {# role   w     l     nf  m
memory   5     0.5   8   1
switch   0.84  0.15  1   1

# three fingers of 0.42 must print as 1.26
thin	0.42	1	3	2
hold     30    30    1   1
}

# Write a case file and point the reader at it
proc use {name text} {
    set path [file join $::work $name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set ::memcell::file $path
    return $path
}

# Replace one row of the good file
proc with_row {role row} {
    regsub -line "^$role .*$" $::good $row text
    return $text
}

proc report {ok name detail} {
    if {$ok} {
        incr ::passed
        puts "PASS $name"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc expect_value {name script expected} {
    if {[catch {uplevel #0 $script} result]} {
        report 0 $name "raised '$result'"
    } else {
        report [expr {$result eq $expected}] $name "got '$result', expected '$expected'"
    }
}

proc expect_error {name script pattern} {
    if {[catch {uplevel #0 $script} result]} {
        report [string match $pattern $result] $name "message '$result' does not match '$pattern'"
    } else {
        report 0 $name "returned '$result' instead of an error"
    }
}

# Good file
puts "good file"
use good $good
expect_value "memory W is w*nf" {memcell_size memory W} 40
expect_value "memory L" {memcell_size memory L} 0.5
expect_value "memory nf" {memcell_size memory nf} 8
expect_value "memory m" {memcell_size memory m} 1
expect_value "switch W" {memcell_size switch W} 0.84
expect_value "finger width w" {memcell_size thin w} 0.42
expect_value "tab separated row, no float noise" {memcell_size thin W} 1.26
expect_value "tab separated m" {memcell_size thin m} 2
expect_value "hold W from the w column" {memcell_size hold w} 30
expect_value "hold L" {memcell_size hold L} 30
expect_error "unknown size field" {memcell_size memory X} "*unknown size field 'X'*"
expect_error "error is recorded" {memcell_size nosuchrole W} "*no row for role 'nosuchrole'*"
expect_value "errors list holds the message" {lindex $::memcell::errors end} \
    "[file join $work good.params]: no row for role 'nosuchrole'"

# File changed between lookups
puts "changed file"
use good [with_row memory "memory   6     0.5   8   1"]
expect_value "new memory W after rewrite" {memcell_size memory W} 48

# Missing file
puts "missing file"
use good $good
memcell_size memory W
set ::memcell::file [file join $work absent.params]
expect_error "missing file" {memcell_size memory W} "*absent.params: params file not found*"
set ::memcell::file [file join $work good.params]
file delete $::memcell::file
expect_error "file deleted after a good read" {memcell_size memory W} "*good.params: params file not found*"

# Missing row
puts "missing row"
use norow [with_row memory ""]
expect_error "missing memory row" {memcell_size memory W} "*no row for role 'memory'*"
expect_value "other rows still read" {memcell_size switch L} 0.15
use empty "# role w l nf m\n\n"
expect_error "file without rows" {memcell_size memory W} "*no size rows*"

# Garbled numbers
puts "garbled numbers"
foreach {case row pattern} {
    "w with a letter"   {memory 0.8x4 0.5 8 1} {*memory w = '0.8x4' is not a positive number*}
    "w as a word"       {memory five 0.5 8 1}  {*memory w = 'five' is not a positive number*}
    "w in hex"          {memory 0x10 0.5 8 1}  {*memory w = '0x10' is not a positive number*}
    "l with two points" {memory 5 0.5.1 8 1}   {*memory l = '0.5.1' is not a positive number*}
    "l with bare e"     {memory 5 1e 8 1}      {*memory l = '1e' is not a positive number*}
    "l negative"        {memory 5 -0.5 8 1}    {*memory l = '-0.5' is not a positive number*}
    "nf fractional"     {memory 5 0.5 2.5 1}   {*memory nf = '2.5' is not a positive integer*}
    "nf leading zero"   {memory 5 0.5 08 1}    {*memory nf = '08' is not a positive integer*}
    "m negative"        {memory 5 0.5 8 -1}    {*memory m = '-1' is not a positive integer*}
} {
    use garbled [with_row memory $row]
    expect_error $case {memcell_size switch W} $pattern
}

# Each limit and the value just inside it
puts "limits"
foreach {case row pattern} {
    "w zero"  {memory 0 0.5 8 1}   {*memory w = '0' is not a positive number*}
    "l zero"  {memory 5 0.0 8 1}   {*memory l = '0.0' is not a positive number*}
    "nf zero" {memory 5 0.5 0 1}   {*memory nf = '0' is not a positive integer*}
    "m zero"  {memory 5 0.5 8 0}   {*memory m = '0' is not a positive integer*}
} {
    use limit [with_row memory $row]
    expect_error $case {memcell_size memory W} $pattern
}
use limit [with_row memory "memory 0.001 0.001 1 1"]
expect_value "w just above zero" {memcell_size memory W} 0.001
expect_value "nf of one" {memcell_size memory nf} 1
use limit [with_row memory "memory 08.5 1e-1 8 1"]
expect_value "decimal with a leading zero" {memcell_size memory w} 8.5
expect_value "exponent form" {memcell_size memory L} 0.1

# Wrong column count and repeated rows
puts "columns and rows"
use extra [with_row hold "hold 30 30 1 1 7"]
expect_error "extra column" {memcell_size memory W} "*expected 'role w l nf m', found 6 fields*"
use short [with_row hold "hold 30 30 1"]
expect_error "missing column" {memcell_size memory W} "*expected 'role w l nf m', found 4 fields*"
use trailing [with_row hold "hold 30 30 1 1 # hold cap"]
expect_error "trailing comment counts as columns" {memcell_size memory W} "*found 8 fields*"
use twice "$good\nmemory 5 0.5 8 1\n"
expect_error "role given twice" {memcell_size memory W} "*role 'memory' is given twice*"

# Project params file covers the schematic
puts "project params file"
set ::memcell::file [file join $root xschem si_memcell.params]
set channel [open [file join $root xschem si_memcell.sch] r]
set schematic [read $channel]
close $channel
set lookups [lsort -unique [regexp -all -inline {memcell_size [A-Za-z_0-9]+ [A-Za-z]+} $schematic]]
report [expr {[llength $lookups] > 0}] "schematic holds size lookups" "found none"
foreach lookup $lookups {
    lassign $lookup command role field
    if {[catch {memcell_size $role $field} result]} {
        report 0 "$role $field" "raised '$result'"
    } else {
        report [string is double -strict $result] "$role $field = $result" "not a number"
    }
}

# si_bias reader, which shares the parser but keeps its own file
puts "si_bias lookup"
set bias_good {# role  w  l  nf  m
corediode   4     1     1   2
resistor    0.35  10.1  1   1
}
proc use_bias {name text} {
    set path [file join $::work bias_$name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set ::bias::file $path
    return $path
}
use good $good
use_bias good $bias_good
expect_value "bias corediode W" {bias_size corediode W} 4
expect_value "bias corediode m" {bias_size corediode m} 2
expect_value "bias resistor L" {bias_size resistor L} 10.1
expect_value "memcell lookup beside it" {memcell_size memory W} 40
expect_error "bias missing role" {bias_size corewide W} "*bias_good.params: no row for role 'corewide'*"
expect_value "bias error is recorded in its own list" {lindex $::bias::errors end} \
    "[file join $work bias_good.params]: no row for role 'corewide'"
expect_error "memcell has no bias roles" {memcell_size corediode W} "*good.params: no row for role 'corediode'*"
use_bias garbled [string map {"10.1" "10,1"} $bias_good]
expect_error "bias garbled number" {bias_size corediode W} "*resistor l = '10,1' is not a positive number*"
use_bias short "resistor 0.35 10.1 1\n"
expect_error "bias missing column" {bias_size resistor L} "*expected 'role w l nf m', found 4 fields*"
set ::bias::file [file join $work bias_absent.params]
expect_error "bias missing file" {bias_size resistor L} "*bias_absent.params: params file not found*"

# Environment override, read when params.tcl is sourced
puts "environment override"
use_bias override "resistor 0.35 12.5 1 1\n"
set probe {source [lindex $argv 0]; puts [bias_size resistor L]}
set script [file join $work probe.tcl]
set channel [open $script w]
puts $channel $probe
close $channel
if {[catch {exec env BIAS_PARAMS=$::bias::file tclsh $script [file join $root xschem params.tcl]} result]} {
    report 0 "BIAS_PARAMS override" "raised '$result'"
} else {
    report [expr {$result eq "12.5"}] "BIAS_PARAMS override" "got '$result', expected 12.5"
}

# A failed lookup inside xschem must fail the netlist
puts "netlist with a failed lookup"
foreach {cell variable text} [list si_bias BIAS_PARAMS "resistor 0.35 10.1 1 1\n" \
        si_memcell MEMCELL_PARAMS "memory 6 0.5 8 1\n"] {
    set params [file join $work netlist_$cell.params]
    set channel [open $params w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec env $variable=$params NETLIST_DIR=[file join $work netlist] \
        [file join $root xschem netlist.sh] $cell 2>@1} message]
    report [expr {$status != 0 && [string match "*_size error*no row for role*" $message]
        && [string match "*size lookups failed*" $message]}] "$cell netlist fails on a missing row" \
        "status $status, message '[string range $message 0 300]'"
}

# Project params file covers the si_bias schematic
puts "project si_bias params file"
set ::bias::file [file join $root xschem si_bias.params]
set channel [open [file join $root xschem si_bias.sch] r]
set schematic [read $channel]
close $channel
set lookups [lsort -unique [regexp -all -inline {bias_size [A-Za-z_0-9]+ [A-Za-z]+} $schematic]]
report [expr {[llength $lookups] > 0}] "si_bias schematic holds size lookups" "found none"
foreach lookup $lookups {
    lassign $lookup command role field
    if {[catch {bias_size $role $field} result]} {
        report 0 "$role $field" "raised '$result'"
    } else {
        report [string is double -strict $result] "$role $field = $result" "not a number"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
