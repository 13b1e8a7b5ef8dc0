#!/usr/bin/env bash
# si_memcell review cases

set -uo pipefail

usage() {
    echo "usage: doc/review/v3/run.sh [--jobs N] [CASE] [--corners tt,ss,ff] [--seeds 1-30]" >&2
    echo "  without --corners or --seeds, each case runs at the corners and seeds of its plan" >&2
    exit 2
}

# Corners and mismatch seeds of a full run
plan='
cm_gain                     tt ss ff 1-10
cm_gain_ideal_trim_switches tt ss
cm_gain_phib_lag_1ns        tt
cm_gain_phib_lead_0p5ns     tt
cm_gain_phib_lead_1ns       tt
cm_range                    tt ss
eps_qg                      tt ss ff 1-30
eps_s                       tt ss ff
eps_s_075                   ss
eps_s_100                   ss
integrator_wake             tt ss ff 1-2
integrator_wake_rst         ss
op_currents                 tt
op_margins                  tt ss ff
resonator_feedback_late     tt ss ff
resonator_wake              tt ss ff
resonator_wake_rst          tt
rst                         tt ss
rst_release_early           tt ss
'

# Expand a list such as 1-5,9 into seeds, or fail
expand_seeds() {
    local part first last
    [[ $1 =~ ^[0-9]+(-[0-9]+)?(,[0-9]+(-[0-9]+)?)*$ ]] || return 1
    for part in ${1//,/ }; do
        first=${part%-*}
        last=${part#*-}
        ((10#$first >= 1 && 10#$first <= 10#$last)) || return 1
        seq $((10#$first)) $((10#$last))
    done
}

# Read the arguments
jobs=2
case_name=
corners=
seeds=
while [ $# -gt 0 ]; do
    case $1 in
        --jobs)
            [ $# -ge 2 ] && [[ $2 =~ ^[1-9][0-9]*$ ]] || usage
            jobs=$2
            shift 2 ;;
        --corners)
            [ $# -ge 2 ] && [[ $2 =~ ^(tt|ss|ff)(,(tt|ss|ff))*$ ]] || usage
            corners=${2//,/ }
            shift 2 ;;
        --seeds)
            [ $# -ge 2 ] || usage
            if ! seeds=$(expand_seeds "$2"); then
                echo "run.sh: cannot read the seeds '$2' (say for example 13, 1-30 or 1,13)" >&2
                exit 1
            fi
            seeds=$(echo $seeds)
            shift 2 ;;
        -*) usage ;;
        *)
            [ -z "$case_name" ] || usage
            case_name=$1
            shift ;;
    esac
done

here=$(cd "$(dirname "$0")" && pwd)
cd "$here/../../.." || exit 1
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OMP_NUM_THREADS=1

# Check that the plan and the decks agree
for deck in "$here"/*.spice; do
    name=$(basename "$deck" .spice)
    [ "${name#si_memcell}" = "$name" ] || continue
    if ! grep -q "^$name " <<< "$plan"; then
        echo "run.sh: $name.spice is not in the plan of run.sh" >&2
        exit 1
    fi
done

# Pick the cases
if [ -n "$case_name" ]; then
    if [[ ! $case_name =~ ^[a-z0-9_]+$ ]] || [ ! -f "$here/$case_name.spice" ] || ! grep -q "^$case_name " <<< "$plan"; then
        echo "run.sh: no case $case_name in doc/review/v3" >&2
        exit 1
    fi
    cases=$case_name
else
    cases=$(awk 'NF {print $1}' <<< "$plan")
fi

# List the runs, each named after its case and corner or seed
runs=()
for name in $cases; do
    [ -f "$here/$name.spice" ] || { echo "run.sh: the plan names $name, which has no deck" >&2; exit 1; }
    if [ -n "$corners$seeds" ]; then
        run_corners=$corners
        run_seeds=$seeds
    else
        run_corners=$(grep "^$name " <<< "$plan" | tr ' ' '\n' | grep -E '^(tt|ss|ff)$')
        range=$(grep "^$name " <<< "$plan" | tr ' ' '\n' | grep -E '^[0-9]' || true)
        run_seeds=
        if [ -n "$range" ] && ! run_seeds=$(expand_seeds "$range"); then
            echo "run.sh: cannot read the seeds '$range' of $name in the plan" >&2
            exit 1
        fi
    fi
    for corner in $run_corners; do runs+=("$name $corner"); done
    for seed in $run_seeds; do runs+=("$name mc $seed"); done
done

# Set up the run folder
out=build/review/v3
rm -rf "$out"
mkdir -p "$out"
cp "$here"/si_memcell*.spice "$here/.spiceinit" "$out/"
sed "s#\$PDK_ROOT#$PDK_ROOT#g" "$here/corners.lib" > "$out/corners.lib"

# Write each run's deck from its case
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
labels=()
for run in "${runs[@]}"; do
    set -- $run
    name=$1
    corner=$2
    case $corner in
        tt) label=${name}_tt; title=tt; lib="$library tt"; temp=27; vsup=1.8 ;;
        mc) label=${name}_mc_seed$3; title="mc seed $3"; lib="$library tt_mm"; temp=27; vsup=1.8 ;;
        ss) label=${name}_ss; title=ss; lib="corners.lib ss_hh"; temp=125; vsup=1.62 ;;
        ff) label=${name}_ff; title=ff; lib="corners.lib ff_ll"; temp=-40; vsup=1.98 ;;
    esac
    if [ "$corner" = mc ]; then
        seed_line="s#\bSEED\b#$3#"
    else
        seed_line='/^\.option seed=SEED$/d'
    fi
    sed -e "1s#\bCORNER\b#$title#" -e "s#^\.lib LIBRARY\$#.lib $lib#" -e "$seed_line" \
        -e "s#^\.temp TEMP\$#.temp $temp#" -e "s#\bVSUP\b#$vsup#g" "$here/$name.spice" > "$out/$label.spice"
    if grep -qwE 'CORNER|LIBRARY|SEED|TEMP|VSUP' "$out/$label.spice"; then
        echo "run.sh: $name.spice holds a placeholder that was not filled in" >&2
        exit 1
    fi
    labels+=("$label")
done
echo "running ${#labels[@]} decks, $jobs at a time"

# Run each deck with one thread (set in .spiceinit) and note when it ends
run_one() {
    ngspice -b "$1.spice" > "$1.log" 2>&1
    echo "$?" > "$1.rc"
    echo "finished $1"
}
export -f run_one
(cd "$out" && printf '%s\n' "${labels[@]}" | xargs -P "$jobs" -I {} bash -c 'run_one {}')

# Print the figures of every run, and flag a run that printed none
echo
failed=0
for label in "${labels[@]}"; do
    figures=$(grep -E '^[a-z][a-z0-9_]* = ' "$out/$label.log" | tr -s ' ' | paste -sd ';' -)
    rc=$(cat "$out/$label.rc" 2>/dev/null || echo none)
    if [ -z "$figures" ] || [ "$rc" != 0 ]; then
        echo "$label: did not run (exit $rc, see $out/$label.log)"
        failed=$((failed + 1))
    else
        echo "$label: $figures"
    fi
done
echo
echo "$failed of ${#labels[@]} decks did not run"
[ "$failed" = 0 ]
