#!/bin/bash
# Memory-cell crossings
set -u -o pipefail

fail() {
    echo "crossings.sh: FAIL: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root" || fail "cannot enter $root"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
combined=$PDK_ROOT/sky130A/libs.tech/combined
library=$combined/sky130.lib.spice
netlist=$root/build/extracted/si_memcell.spice
cells=$root/build/crossings/cells.spice
limits=$root/signoff/si_bpdsm.limits.toml
out=$root/build/crossings
fs=8000000.0
parallel=2

# Name, transistor corner, passive corner, VDD and temperature of each run
crossings=(
    "tt tt nom 1.8 27"
    "ss ss high 1.62 125"
    "ff ff low 1.98 -40"
    "ss_cold ss high 1.62 -40"
    "ff_hot_1v62 ff low 1.62 125"
    "tt_rc_high tt high 1.8 27"
    "tt_rc_low tt low 1.8 27"
    "ff_hot_1v98 ff low 1.98 125"
)

# Check the tools
[ -f "$library" ] || fail "no kit library $library"
for tool in make signoff tclsh ngspice awk git; do
    command -v "$tool" > /dev/null || fail "$tool not found on PATH"
done

# Build the netlists and extract the cell
echo "crossings.sh: building netlists and layout"
make -s netlist layout > /dev/null || fail "make netlist layout failed"
signoff extract signoff/si_bpdsm.toml si_memcell > /dev/null || fail "signoff extract failed"
[ -s "$netlist" ] || fail "no extracted netlist $netlist"

# Take si_bias extracted once it has a layout, and its schematic until then
if message=$(signoff extract signoff/si_bpdsm.toml si_bias 2>&1); then
    bias=$root/build/extracted/si_bias.spice
elif grep -q "si_bias has no layout" <<< "$message"; then
    echo "crossings.sh: si_bias has no layout yet, so its schematic is simulated"
    bias=$root/build/xschem/si_bias.spice
else
    fail "signoff extract si_bias failed: $message"
fi
[ -s "$bias" ] || fail "no netlist $bias of si_bias"

# Read the row limits
rows=$(awk -F' *= *' '
    /^\[\[/ { name = "" }
    $1 == "name" { gsub(/"/, "", $2); name = $2 }
    $1 == "max" && name ~ /^eps_[sgq]$/ { print name, $2 }
' "$limits")
[ "$(echo "$rows" | wc -l)" -eq 3 ] || fail "expected the rows eps_s, eps_g and eps_q in $limits"

# Keep ngspice on one thread
rm -rf "$out"
mkdir -p "$out/spiceinit" || fail "cannot create $out"
printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' 'set ng_nomodcheck' > "$out/spiceinit/.spiceinit"

# Hand the bench both cells in one file, as signoff does
cat "$netlist" "$bias" > "$cells" || fail "cannot write $cells"

# Write the kit section of the transistor corner with the passives swapped in
#   The resistor of si_bias takes its corner from the rescap files too.
header() {
    local name=$1 process=$2 passives=$3 vdd=$4 temp=$5
    local rescap=res_${passives}__cap_$passives
    [ "$passives" = nom ] && rescap=res_typical__cap_typical
    echo "* crossing $name: $process, R and C $passives, $vdd V, $temp C"
    awk -v section="$process" -v folder="$combined" -v passives="$passives" -v rescap="$rescap" '
        $1 == ".lib" && $2 == section { inside = 1; next }
        inside && $1 == ".endl" { exit }
        inside && $1 == ".include" {
            $2 = folder "/" $2
            sub(/parameters_res_nom/, "parameters_res_" passives, $2)
            sub(/parameters_cap_nom/, "parameters_cap_" passives, $2)
            sub(/res_typical__cap_typical/, rescap, $2)
        }
        inside && NF > 0 && $1 !~ /^\*/ { print }
    ' "$library"
    echo ".option seed=1 rshunt=1e12"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".param fs=$fs"
}

for entry in "${crossings[@]}"; do
    read -r name process passives vdd temp <<< "$entry"
    mkdir -p "$out/$name"
    : > "$out/$name/figures.txt"
    header $entry > "$out/$name/header.spice"
    for part in fet_$process res_$passives cap_$passives; do
        grep -q "/parameters_$part.spice\$" "$out/$name/header.spice" ||
            fail "$name: the header holds no parameters_$part.spice; is $process a section of $library?"
    done
    grep -q "/rescap/res_[a-z]*__cap_[a-z]*__lin.spice$" "$out/$name/header.spice" ||
        fail "$name: the header holds no rescap file for the resistor of si_bias"
    grep '^\.include ' "$out/$name/header.spice" | while read -r _ file; do
        [ -f "$file" ] || fail "$name: the header includes $file, which does not exist"
    done || exit 1
done

# Run two jobs at a time and note each one that fails
declare -A running=()
failed=()
collect() {
    local pid status job
    wait -n -p pid "${!running[@]}"
    status=$?
    job=${running[$pid]}
    unset "running[$pid]"
    if [ $status -ne 0 ]; then
        failed+=("$job")
        echo "crossings.sh: $job failed with status $status" >&2
    fi
}

launch() {
    local job=$1
    shift
    while [ ${#running[@]} -ge $parallel ]; do
        collect
    done
    "$@" &
    running[$!]=$job
}

drain() {
    while [ ${#running[@]} -gt 0 ]; do
        collect
    done
}

# Run the bench at one crossing and keep its figures and time
# The bench adds the settling levels of 0.75 J and J only for a corner named ss,
# and draws no eps_s on a mismatch seed, so SIGNOFF_CORNER carries the
# crossing's own name and SIGNOFF_SEED stays empty.
bench() {
    local name=$1 process=$2 passives=$3 vdd=$4 temp=$5
    local folder=$out/$name
    local start=$SECONDS
    echo "crossings.sh: running $name ($process, R and C $passives, $vdd V, $temp C)"
    SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$cells \
        SIGNOFF_CORNER=$name SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
        SIGNOFF_FS=$fs SIGNOFF_SEED= SPICE_USERINIT_DIR=$out/spiceinit OMP_NUM_THREADS=1 \
        tclsh xschem/tb/memcell.tcl > "$folder/figures.txt" 2> "$folder/bench.log"
    local status=$?
    echo $((SECONDS - start)) > "$folder/seconds"
    if [ $status -ne 0 ]; then
        echo "crossings.sh: $name: $(tail -n 1 "$folder/bench.log")" >&2
        return $status
    fi
    echo "crossings.sh: $name done in $(cat "$folder/seconds") s"
}

for entry in "${crossings[@]}"; do
    launch "bench at ${entry%% *}" bench $entry
done
drain

# Tabulate the signed figures against the row limits
table=$out/table.md
{
    echo "| Crossing | Process | R and C | VDD (V) | Temperature (C) | eps_s (%) | eps_g (%) | eps_q (%) | Time (s) | Verdict |"
    echo "|---|---|---|---:|---:|---:|---:|---:|---:|---|"
    for entry in "${crossings[@]}"; do
        read -r name process passives vdd temp <<< "$entry"
        awk -v name="$name" -v process="$process" -v passives="$passives" -v vdd="$vdd" -v temp="$temp" \
            -v seconds="$(cat "$out/$name/seconds" 2> /dev/null)" -v rows="$(echo $rows)" '
            BEGIN {
                count = split(rows, words, " ")
                for (i = 1; i < count; i += 2) {
                    limit[words[i]] = words[i + 1]
                }
            }
            $2 == "=" { value[$1] = $3 }
            END {
                verdict = ""
                for (i = 1; i <= 3; i++) {
                    row = "eps_" substr("sgq", i, 1)
                    if (!((row "_signed") in value)) {
                        shown[i] = "none"
                        verdict = verdict (verdict == "" ? "" : ", ") "no " row
                        continue
                    }
                    signed = value[row "_signed"]
                    shown[i] = signed
                    if ((signed < 0 ? -signed : signed) > limit[row]) {
                        verdict = verdict (verdict == "" ? "" : ", ") "misses " row
                    }
                }
                printf "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n", name, process, passives, vdd, temp,
                    shown[1], shown[2], shown[3], seconds, (verdict == "" ? "meets" : verdict)
            }
        ' "$out/$name/figures.txt"
    done
    echo
    head=$(git rev-parse --short HEAD)
    if [ -n "$(git status --porcelain)" ]; then
        echo "Run on the extracted netlist at $head, with uncommitted changes in the working tree."
    else
        echo "Run on the extracted netlist at $head."
    fi
} > "$table"

# Check the saturation margins where VDD or temperature leave the corners
# The cell holds no resistor and the operating point reads no capacitor, so
# the two tt crossings share the tt point of doc/memcell.md.
margins=(ss_cold ff_hot_1v62 ff_hot_1v98)
mkdir -p "$out/op"
{
    echo '{"corner": ['
    separator=
    for entry in "${crossings[@]}"; do
        read -r name process passives vdd temp <<< "$entry"
        [[ " ${margins[*]} " == *" $name "* ]] || continue
        printf '%s{"name": "%s", "process": "%s", "vdd": %s, "temp": %s}\n' "$separator" "$name" "$process" "$vdd" "$temp"
        separator=,
    done
    echo ']}'
} > "$out/op/spec.json"

operating() {
    echo "crossings.sh: checking margins at $1"
    tclsh xschem/tb/memcell_op.tcl run "$1" build/xschem/si_memcell.spice "$out/op/spec.json" "$out/op" \
        > "$out/op/$1.log" 2>&1 || { tail -n 1 "$out/op/$1.log" >&2; return 1; }
}

for name in "${margins[@]}"; do
    launch "operating point at $name" operating "$name"
done
drain
results=()
for name in "${margins[@]}"; do
    [ -f "$out/op/$name.result" ] && results+=("$out/op/$name.result")
done
if [ ${#results[@]} -gt 0 ]; then
    tclsh xschem/tb/memcell_op.tcl table "${results[@]}" > "$out/margins.md" 2> "$out/op/table.log" ||
        fail "cannot tabulate the margins, see $out/op/table.log"
    echo "crossings.sh: $(sed 's/^memcell_op: //' "$out/op/table.log"), see $out/margins.md"
fi

# Show the table, then refuse a failed run or a missing figure
cat "$table"
if [ ${#failed[@]} -gt 0 ]; then
    fail "$(printf '%s; ' "${failed[@]}")see the logs under $out"
fi
if grep -q '| none |' "$table"; then
    fail "a run printed no figure, see $table"
fi
echo "crossings.sh: ${#crossings[@]} crossings run, wrote $table"
