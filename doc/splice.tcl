# Generated block of a document
#
#   tclsh doc/splice.tcl [--check] DOCUMENT NAME SOURCE
#
# Replaces the lines between "<!-- NAME begin -->" and "<!-- NAME end -->"
# in DOCUMENT with the text of SOURCE, or with --check only compares them.

proc fail {message} {
    puts stderr "splice: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

set check 0
if {[lindex $argv 0] eq "--check"} {
    set check 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 3} {
    fail "usage: splice.tcl \[--check\] DOCUMENT NAME SOURCE"
}
lassign $argv document name source

set lines [split [slurp $document] \n]
set begin [lsearch -all -regexp $lines "^<!-- $name begin"]
set end [lsearch -all -exact $lines "<!-- $name end -->"]
if {[llength $begin] != 1 || [llength $end] != 1 || [lindex $end 0] < [lindex $begin 0]} {
    fail "$document needs exactly one pair of $name markers"
}
set block [string trimright [slurp $source] \n]
if {$block eq ""} {
    fail "$source is empty"
}
set old [join [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] \n]

if {$check} {
    if {$old ne $block} {
        fail "the $name block of $document differs from $source (run make optable or make budget-doc)"
    }
    puts "splice: $name block of $document is current"
    exit 0
}

set result [concat [lrange $lines 0 $begin] [split $block \n] [lrange $lines $end end]]
set channel [open $document.new w]
puts -nonewline $channel [join $result \n]
close $channel
file rename -force $document.new $document
puts "splice: wrote the $name block of $document"
