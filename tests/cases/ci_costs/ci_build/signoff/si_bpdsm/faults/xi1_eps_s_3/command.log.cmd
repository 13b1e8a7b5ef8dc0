cd work/base && bash -eo pipefail -c 'tclsh tests/ossizer/acceptance.tcl'
