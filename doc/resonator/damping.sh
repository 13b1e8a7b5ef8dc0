#!/bin/bash
# Common-mode damping candidates of the first resonator
set -u -o pipefail

usage() {
    cat >&2 <<'EOF'
usage: doc/resonator/damping.sh build CANDIDATE OUT
       doc/resonator/damping.sh cm CANDIDATE CORNER OUT
       doc/resonator/damping.sh copy CANDIDATE CORNER OUT

CANDIDATE is undamped, damped, crossed or gain032. build writes a copy of the
committed tree to OUT/tree_CANDIDATE and netlists it. cm runs the bench
resonator_cm on that copy's schematic at CORNER into OUT/cm_CANDIDATE_CORNER,
and copy runs doc/resonator/feedback_copy.tcl there into OUT/copy_CANDIDATE_CORNER.
Run it under taskset, because every ngspice run takes one thread.
EOF
    exit 1
}

fail() {
    echo "damping.sh: FAIL: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Check the candidate and corner
check_candidate() {
    case $1 in
        undamped|damped|crossed|gain032) ;;
        *) fail "no candidate '$1': must be undamped, damped, crossed or gain032" ;;
    esac
}

check_corner() {
    case $1 in
        tt|ss|ff) ;;
        *) fail "no corner '$1': must be tt, ss or ff" ;;
    esac
}

# Parameter file of the cells, which only gain032 changes
params_of() {
    local tree=$1 candidate=$2
    if [ "$candidate" = gain032 ]; then
        echo "$tree/cand/si_memcell.params"
    else
        echo "$tree/xschem/si_memcell.params"
    fi
}

build() {
    local candidate=$1 out=$2
    local tree=$out/tree_$candidate
    check_candidate "$candidate"
    echo "damping.sh: writing $tree from the committed tree" >&2
    rm -rf "$tree"
    mkdir -p "$tree" || fail "cannot make $tree"
    git -C "$root" archive HEAD | tar -x -C "$tree" || fail "cannot copy the tree"

    # Apply the candidate's change
    case $candidate in
        undamped)
            (cd "$tree" && git apply tests/faults/res_undamped.patch) || fail "res_undamped.patch does not apply" ;;
        crossed)
            (cd "$tree" && git apply doc/resonator/crossed.patch) || fail "crossed.patch does not apply" ;;
        gain032)
            # The cell's CMFB load at one unit, with XCMR at 3.3 um as in the trial of doc/memcell.md
            (cd "$tree" && git apply tests/faults/res_undamped.patch) || fail "res_undamped.patch does not apply"
            mkdir -p "$tree/cand"
            sed -e 's/^cmload        4      1      1    2$/cmload        4      1      1    1/' \
                -e 's/^cmref         4      1      1    3$/cmref         3.3    1      1    3/' \
                "$tree/xschem/si_memcell.params" > "$tree/cand/si_memcell.params"
            [ "$(diff "$tree/xschem/si_memcell.params" "$tree/cand/si_memcell.params" | grep -c '^>')" = 2 ] \
                || fail "the rows cmload and cmref were not found as expected" ;;
    esac

    # Draw the variants and netlist everything
    echo "damping.sh: make variants netlist in $tree" >&2
    (cd "$tree" && MEMCELL_PARAMS=$(params_of "$tree" "$candidate") make variants netlist build/spec.json) \
        > "$out/build_$candidate.log" 2>&1 || fail "make failed, see $out/build_$candidate.log"
}

cm() {
    local candidate=$1 corner=$2 out=$3
    local tree=$out/tree_$candidate
    check_candidate "$candidate"
    check_corner "$corner"
    [ -f "$tree/build/xschem/tb/resonator_cm.spice" ] || fail "no netlists in $tree; run build first"
    echo "damping.sh: resonator_cm of $candidate at $corner" >&2
    (cd "$tree" && signoff sim signoff/si_bpdsm.toml resonator_cm --schematic --corner "$corner" \
        --out "$out/cm_${candidate}_$corner" -j 1) > "$out/cm_${candidate}_$corner.txt" 2>&1
    local status=$?
    grep -h 'res_cm_settle_cycles' "$out/cm_${candidate}_$corner.txt" | tail -1
    return $status
}

copy() {
    local candidate=$1 corner=$2 out=$3
    local tree=$out/tree_$candidate
    check_candidate "$candidate"
    check_corner "$corner"
    [ -f "$tree/build/xschem/si_memcell_fb1.spice" ] || fail "no netlists in $tree; run build first"
    tclsh "$root/doc/resonator/feedback_copy.tcl" "$tree" "$corner" "$out/copy_${candidate}_$corner" \
        | tee "$out/copy_${candidate}_$corner.txt"
}

[ $# -ge 1 ] || usage
command=$1
shift
case $command in
    build) [ $# -eq 2 ] || usage; build "$1" "$(realpath -m "$2")" ;;
    cm) [ $# -eq 3 ] || usage; cm "$1" "$2" "$(realpath -m "$3")" ;;
    copy) [ $# -eq 3 ] || usage; copy "$1" "$2" "$(realpath -m "$3")" ;;
    *) usage ;;
esac
