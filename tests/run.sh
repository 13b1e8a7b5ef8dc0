#!/usr/bin/env bash
# Project test run
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0
failures=()

# Count a suite by its closing "N passed, M failed" line
suite() {
    local name=$1; shift
    local log=build/tests/$name.log
    echo "== $name"
    local start=$SECONDS
    "$@" > "$log" 2>&1
    local status=$?
    echo "   ($((SECONDS - start)) s)"
    local last
    last=$(grep -E '^[0-9]+ passed, [0-9]+ failed' "$log" | tail -n 1)
    tail -n 3 "$log" | sed 's/^/   /'
    if [ -z "$last" ]; then
        failed=$((failed + 1)); failures+=("$name: no result line")
        return
    fi
    local p f
    p=$(echo "$last" | awk '{print $1}')
    f=$(echo "$last" | awk '{print $3}')
    passed=$((passed + p))
    failed=$((failed + f))
    if [ "$f" -gt 0 ] || [ "$status" -ne 0 ]; then
        failures+=("$name: $last, exit $status")
        [ "$f" -gt 0 ] || failed=$((failed + 1))
    fi
}

# Count one step by its exit status
step() {
    local name=$1; shift
    local log=build/tests/$name.log
    echo "== $name"
    local start=$SECONDS
    if "$@" > "$log" 2>&1; then
        echo "   ($((SECONDS - start)) s)"
        passed=$((passed + 1))
        tail -n 2 "$log" | sed 's/^/   /'
    else
        echo "   ($((SECONDS - start)) s)"
        failed=$((failed + 1)); failures+=("$name")
        tail -n 15 "$log" | sed 's/^/   /'
    fi
}

# Judge signoff by its last line: PASS, or OPEN with every failure pending
signoff_whole() {
    signoff run signoff/si_bpdsm.toml
    local status=$?
    local verdict
    verdict=$(tail -n 1 build/tests/signoff.log 2>/dev/null)
    [ "$status" -eq 0 ] || return 1
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
        *) return 1 ;;
    esac
}

suite params tclsh tests/xschem/params_test.tcl
suite optable tclsh tests/optable/optable.test
suite guard_ring tests/guard_ring/run.sh
step netlist make netlist
step layout make layout
step optable-check make optable-check
suite handcheck tclsh tests/optable/handcheck.tcl xschem/si_memcell.params build/op/tt.result
step guard-ring make guard-ring
step signoff signoff_whole

echo "== signoff verdict"
tail -n 1 build/tests/signoff.log 2>/dev/null | sed 's/^/   /'
echo "== open items (signoff/pending)"
grep -v '^#' signoff/pending | grep -v '^\s*$' | sed 's/^/   /'

if [ ${#failures[@]} -gt 0 ]; then
    echo "== failures"
    printf '   %s\n' "${failures[@]}"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
