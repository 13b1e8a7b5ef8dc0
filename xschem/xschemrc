# si_memcell xschem setup

set si_memcell_dir [file dirname [file normalize [info script]]]

# Load the kit setup first
if {![info exists env(PDK_ROOT)] || ![file isfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  puts stderr "xschemrc: PDK_ROOT must point at the directory that holds sky130A"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Find our own symbols and read the sizes
append XSCHEM_LIBRARY_PATH :$si_memcell_dir
source [file join $si_memcell_dir params.tcl]
