#!/usr/bin/env bash
# Project test run
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0
failures=()
misses=()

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

# Count a step that may fail only as a miss listed in signoff/pending
#   miss_step NAME ROW COMMAND ...
miss_step() {
    local name=$1 row=$2; shift 2
    local log=build/tests/$name.log
    local listed=0
    grep -q "^$row[[:space:]]" signoff/pending && listed=1
    echo "== $name"
    local start=$SECONDS
    if "$@" > "$log" 2>&1; then
        echo "   ($((SECONDS - start)) s)"
        if [ $listed -eq 1 ]; then
            failed=$((failed + 1)); failures+=("$name: passes, so the row $row must leave signoff/pending")
        else
            passed=$((passed + 1))
        fi
        tail -n 2 "$log" | sed 's/^/   /'
    else
        echo "   ($((SECONDS - start)) s)"
        grep -E '^FAIL|^check:' "$log" | sed 's/^/   /'

        # Only a check that ran to its verdict can be a miss; a crash always fails
        local verdict
        verdict=$(grep -E '^[0-9]+ passed, [1-9][0-9]* failed' "$log" | tail -n 1)
        if [ $listed -eq 1 ] && [ -n "$verdict" ] && ! grep -q '^check:' "$log"; then
            misses+=("$name (listed as $row)")
            echo "   listed miss: $row"
        else
            failed=$((failed + 1)); failures+=("$name")
        fi
    fi
}

# Run the review decks on the extracted netlist, then judge them
extracted_check() {
    doc/review/v2/run.sh extracted > build/tests/extracted_run.log 2>&1 || return 1
    tclsh tests/extracted/check.tcl build/tests/extracted_run.log build/spec.json
}

# Run the loop benchmark to its ratio line, judging no speed
bench_loop() {
    make bench-loop > build/tests/bench_loop_run.log 2>&1
    local status=$?
    cat build/tests/bench_loop_run.log
    [ "$status" -eq 0 ] && grep -q '^ratio of the Tcl loop to the Python loop: [0-9]' build/tests/bench_loop_run.log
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

suite ossizer_eq7 tclsh tests/ossizer/eq7.test
suite ossizer_loop tclsh tests/ossizer/loop.test
suite ossizer_judge tclsh tests/ossizer/judge.test
suite ossizer_cli tclsh tests/ossizer/cli.test
suite ossizer_scale tclsh tests/ossizer/scale.test
step budget-check make budget-check
step dft_numpy /usr/bin/python3 -m pytest -q -p no:cacheprovider tests/dft
suite acceptance tclsh tests/ossizer/acceptance.tcl
suite bench_loop tclsh tests/ossizer/bench_loop.test
step bench-loop bench_loop
suite params tclsh tests/xschem/params_test.tcl
suite optable tclsh tests/optable/optable.test
suite resonator_optable tclsh tests/optable/resonator_op.test
suite guard_ring tests/guard_ring/run.sh
suite extracted_check tclsh tests/extracted/check.test
suite noise_post tclsh tests/benches/noise_post.test
suite memcell_figures tclsh tests/benches/memcell_figures.test
suite integrator_figures tclsh tests/benches/integrator_figures.test
suite bias_figures tclsh tests/benches/bias_figures.test
suite resonator_figures tclsh tests/benches/resonator_figures.test
suite damping tclsh tests/benches/damping.test
suite memcell_tables tclsh tests/benches/memcell_tables.test
suite step_study tclsh tests/benches/step_study.test
suite step_study_table tclsh tests/benches/step_study_table.test
suite compare_figures tclsh tests/benches/compare_figures.test
suite ci_costs tclsh tests/benches/ci_costs.test
suite resonator_wake_figures tclsh tests/benches/resonator_wake.test
suite resonator_poles_check tclsh tests/benches/resonator_poles.test
step variants-check make variants-check
step netlist make netlist
# size.test prices the netlists of si_memcell and si_bias against the specification
step spec make build/spec.json
suite ossizer_size tclsh tests/ossizer/size.test
suite steps tclsh tests/benches/steps.test
step layout make layout
step optable-check make optable-check
step resonator-optable-check make -j 2 resonator-optable-check
suite size_acceptance tclsh tests/ossizer/size_acceptance.tcl
suite handcheck tclsh tests/optable/handcheck.tcl xschem/si_memcell.params build/op/tt.result
suite noise_handcheck tclsh tests/benches/noise_handcheck.tcl
suite ossizer_noise tclsh tests/ossizer/noise.test
suite memcell_handcheck tclsh tests/benches/memcell_handcheck.tcl
suite cm_handcheck tclsh tests/benches/cm_handcheck.tcl
suite resonator_copy_check tclsh tests/benches/resonator_copy_handcheck.test
suite resonator_copy_handcheck tclsh tests/benches/resonator_copy_handcheck.tcl
suite bias_handcheck tclsh tests/benches/bias_handcheck.tcl
miss_step memcell_eps_s_window ossizer:miss:eps_s_single_pole tclsh tests/benches/memcell_handcheck.tcl window
step guard-ring make guard-ring
miss_step extracted ossizer:miss:extracted_memcell extracted_check
step signoff signoff_whole
miss_step resonator_poles ossizer:miss:res_undamped_poles tclsh tests/benches/resonator_poles.tcl
suite bias_spread_check tclsh tests/benches/bias_spread.test
miss_step bias_spread ossizer:miss:bias_out_spread tclsh tests/benches/bias_spread.tcl build/signoff/si_bpdsm/spec/bias

echo "== signoff verdict"
tail -n 1 build/tests/signoff.log 2>/dev/null | sed 's/^/   /'
echo "== open items (signoff/pending)"
grep -v '^#' signoff/pending | grep -v '^\s*$' | sed 's/^/   /'

if [ ${#misses[@]} -gt 0 ]; then
    echo "== listed misses (not counted as failures)"
    printf '   %s\n' "${misses[@]}"
fi
if [ ${#failures[@]} -gt 0 ]; then
    echo "== failures"
    printf '   %s\n' "${failures[@]}"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
