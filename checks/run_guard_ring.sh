#!/bin/bash
# Guard-ring check launcher
set -u

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
if [ $# -eq 0 ]; then
    echo "usage: checks/run_guard_ring.sh signoff/NAME.toml | [CELL=]LAYOUT ..." >&2
    exit 1
fi

# find the tools
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
if ! command -v magic >/dev/null || [ ! -f "$rcfile" ]; then
    echo "guard_ring summary: FAIL (magic or $rcfile missing)"
    exit 1
fi

# run Magic with the inputs in the environment
export GUARD_RING_WORK=${GUARD_RING_WORK:-build/guard_ring}
export GUARD_RING_ARGS
GUARD_RING_ARGS=$(printf '%s\n' "$@")
unset GUARD_RING_JOB
mkdir -p "$GUARD_RING_WORK"
log=$GUARD_RING_WORK/magic.log
timeout 900 magic -dnull -noconsole -rcfile "$rcfile" "$here/guard_ring.tcl" </dev/null >"$log" 2>&1
status=$?

# show the verdicts and insist on a summary
grep '^guard_ring ' "$log"
summary=$(grep '^guard_ring summary: ' "$log" | tail -n 1)
if [ -z "$summary" ]; then
    echo "guard_ring summary: FAIL (Magic stopped with status $status before the end, see $log)"
    exit 1
fi
if [ $status -eq 0 ] && [[ $summary == "guard_ring summary: PASS"* ]]; then
    exit 0
fi
exit 1
