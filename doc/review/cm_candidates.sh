#!/bin/bash
# Common-mode candidates of si_memcell
set -u -o pipefail

fail() {
    echo "cm_candidates.sh: FAIL: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root" || fail "cannot enter $root"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
netlist=$root/build/xschem/si_memcell.spice
out=$root/build/review/cm_candidates
parallel=2

# Name, trims held at the bias while holding (1) or on cmfb (0), trim units,
# sink units, XCMN units, XCMR width
candidates=(
    "first 0 4 11 2 4.3"
    "loop_gain_doubled 0 4 11 1 3.3"
    "held_4_units 1 4 11 2 4.3"
    "held_5_units_wide_reference 1 5 11 2 4.1"
    "held_5_units 1 5 11 2 4.0"
    "held_6_units 1 6 10 2 4.0"
    "held_5_units_load_1 1 5 11 1 3.3"
)

# Transistor corner, kit file and section, VDD and temperature
corners=(
    "tt $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt 1.8 27"
    "ss $out/corners.lib ss_hh 1.62 125"
    "ff $out/corners.lib ff_ll 1.98 -40"
)

# Build the schematic netlist
for tool in make ngspice awk; do
    command -v "$tool" > /dev/null || fail "$tool not found on PATH"
done
make -s "$netlist" > /dev/null || fail "make $netlist failed"
grep -q '^XTRS ' "$netlist" || fail "$netlist has no XTRS; the candidates are edits of the cell with held trims"
rm -rf "$out"
mkdir -p "$out" || fail "cannot create $out"
sed "s|\$PDK_ROOT|$PDK_ROOT|g" doc/review/v2/corners.lib > "$out/corners.lib"
printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' 'set ng_nomodcheck' > "$out/.spiceinit"

# Edit the cell into one candidate
variant() {
    local held=$1 trim=$2 sink=$3 load=$4 reference=$5
    awk -v held="$held" -v trim="$trim" -v sink="$sink" -v load="$load" -v reference="$reference" '
        /^X/ { device = $1 }
        /^XTR[SH] / && !held { skip = 1; next }
        /^XTR[SH] / { skip = 0 }
        skip && /^\+/ { next }
        /^X/ { skip = 0 }
        /^XTRM[PN] / && !held { sub(/ trimg /, " cmfb ") }
        /^XCMR / { sub(/W=[0-9.]+/, "W=" reference) }
        /^\+/ && device ~ /^XTRM[PN]$/ { sub(/mult=[0-9]+ m=[0-9]+/, "mult=" trim " m=" trim) }
        /^\+/ && device ~ /^XSNK[PN]$/ { sub(/mult=[0-9]+ m=[0-9]+/, "mult=" sink " m=" sink) }
        /^\+/ && device == "XCMN" { sub(/mult=[0-9]+ m=[0-9]+/, "mult=" load " m=" load) }
        { print }
    ' "$netlist"
}

# Sample icm on each half for 300 ns, then hold into clamps at the folded node's voltage
deck() {
    local cell=$1 file=$2 section=$3 vdd=$4 temp=$5 icm=$6
    cat <<EOF
* si_memcell common-mode candidate
.lib $file $section
.include $cell
.temp $temp
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
VDD vdd 0 $vdd
IBN vdd ibn 5u
IBP ibp 0 5u
VPHI phi 0 pwl(0 $vdd 300n $vdd 300.6n 0)
VPHIB phib 0 pwl(0 0 300n 0 300.6n $vdd)
VRST rst 0 0
IINP 0 inp pwl(0 $icm 303.5n $icm 303.6n 0)
IINN 0 inn pwl(0 $icm 303.5n $icm 303.6n 0)
ETRACK track 0 inp 0 1
STRACK track held trackoff 0 ideal
VTRACKOFF trackoff 0 pwl(0 1 300n 1 300.1n 0)
CHELD held 0 1p
ECLAMP clamp 0 held 0 1
VCLOSE close 0 pwl(0 0 302.5n 0 302.6n 1)
SCP inp clampp close 0 ideal
SCN inn clampn close 0 ideal
VCLP clampp clamp 0
VCLN clampn clamp 0
.model ideal sw vt=0.5 vh=0.1 ron=10 roff=1e13
X1 vdd 0 inp inn phi phib ibn ibp rst si_memcell
.control
op
let stored = @m.x1.xmemp.msky130_fd_pr__pfet_01v8[id]
let supply = -i(vdd)
echo "RESULT stored=\$&stored supply=\$&supply"
tran 0.05n 500n
let common = (i(vclp) + i(vcln)) / 2
meas tran held avg common from=480n to=498n
echo "RESULT held=\$&held"
.endc
.end
EOF
}

# Write and run every deck, two at a time
echo "cm_candidates.sh: running ${#candidates[@]} candidates at ${#corners[@]} corners"
jobs=()
for entry in "${candidates[@]}"; do
    read -r name held trim sink load reference <<< "$entry"
    variant "$held" "$trim" "$sink" "$load" "$reference" > "$out/$name.spice"
    for corner in "${corners[@]}"; do
        read -r label file section vdd temp <<< "$corner"
        for icm in 0 2u; do
            deck "$out/$name.spice" "$file" "$section" "$vdd" "$temp" "$icm" > "$out/${name}_${label}_$icm.cir"
            jobs+=("${name}_${label}_$icm")
        done
    done
done
printf '%s\n' "${jobs[@]}" | (cd "$out" && xargs -P $parallel -I{} sh -c 'ngspice -b {}.cir > {}.log 2>&1')

# Read each result
value() {
    local job=$1 key=$2 line
    line=$(grep '^RESULT ' "$out/$job.log" | tr '\n' ' ') || fail "$job printed no result, see $out/$job.log"
    echo "$line" | tr ' ' '\n' | awk -F= -v key="$key" '$1 == key { print $2 }' | grep . ||
        fail "$job: no $key in its result"
}

# Print the table
echo
echo "| Candidate | CM gain tt | CM gain ss | CM gain ff | offset tt (uA) | offset ss (uA) | offset ff (uA) | stored at zero, tt (uA) | supply with IBN, tt (uA) |"
echo "|---|---:|---:|---:|---:|---:|---:|---:|---:|"
for entry in "${candidates[@]}"; do
    read -r name _ <<< "$entry"
    gains=""
    offsets=""
    for label in tt ss ff; do
        zero=$(value "${name}_${label}_0" held) || exit 1
        step=$(value "${name}_${label}_2u" held) || exit 1
        gains+=$(awk -v a="$zero" -v b="$step" 'BEGIN { printf " %.3f |", -(b - a) / 2e-6 }')
        offsets+=$(awk -v a="$zero" 'BEGIN { printf " %+.2f |", a * 1e6 }')
    done
    stored=$(value "${name}_tt_0" stored) || exit 1
    supply=$(value "${name}_tt_0" supply) || exit 1
    printf '| %s |%s%s %.2f | %.1f |\n' "$name" "$gains" "$offsets" \
        "$(awk -v x="$stored" 'BEGIN { print x * 1e6 }')" "$(awk -v x="$supply" 'BEGIN { print x * 1e6 }')"
done
echo
echo "cm_candidates.sh: done"
