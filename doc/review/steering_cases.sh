#!/usr/bin/env bash
# Steering-switch cases of si_memcell at ss
#
#   doc/review/steering_cases.sh
#
# Runs the operating-point testbench at ss three times: as make optable does
# (8/0.15 steering switches closing 0.3 ns after the memory switch opens),
# with 2/0.15 switches, and with the 8/0.15 switches closing 5 ns late, and
# prints the transfer rows of each.
set -euo pipefail
cd "$(dirname "$0")/../.."
make -s build/xschem/si_memcell.spice build/spec.json
for case in "plan 8 100.3e-9" "narrow 2 100.3e-9" "late 8 105e-9"; do
    set -- $case
    out=build/review/steering/$1
    rm -rf "$out"
    echo "== $1: steering switch $2/0.15 um, closing at $3 s"
    MEMCELL_STEER_W=$2 MEMCELL_STEER_AT=$3 \
        tclsh xschem/tb/memcell_op.tcl run ss build/xschem/si_memcell.spice build/spec.json "$out"
    tclsh xschem/tb/memcell_op.tcl table "$out/ss.result" 2>/dev/null | grep -E '^\| ss \| [+-]J/2'
done
