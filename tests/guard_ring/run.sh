#!/bin/bash
# Guard-ring check tests
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
build=build/tests/guard_ring
cases=$build/cases
fixed=tests/cases/guard_ring
passed=0
failed=0

# Record one result
report() {
    if [ "$1" = ok ]; then
        passed=$((passed + 1))
        echo "ok   $2"
    else
        failed=$((failed + 1))
        echo "FAIL $2: $3"
    fi
}

# Run the check and compare its status and output
#   expect NAME STATUS WANTED [UNWANTED] -- INPUT ...
expect() {
    local name=$1 want=$2 wanted=$3 unwanted=""
    shift 3
    if [ "$1" != -- ]; then
        unwanted=$1
        shift
    fi
    shift
    local output status
    output=$(GUARD_RING_WORK=$build/work/$name checks/run_guard_ring.sh "$@" 2>&1)
    status=$?
    if [ $status -ne "$want" ]; then
        report fail "$name" "status $status, expected $want"
        echo "$output" | sed 's/^/     /'
    elif ! grep -qE -- "$wanted" <<<"$output"; then
        report fail "$name" "no line matching '$wanted'"
        echo "$output" | sed 's/^/     /'
    elif [ -n "$unwanted" ] && grep -qE -- "$unwanted" <<<"$output"; then
        report fail "$name" "a line matches '$unwanted'"
        echo "$output" | sed 's/^/     /'
    else
        report ok "$name"
    fi
}

# Draw the layouts
echo "drawing test layouts in $cases"
rm -rf "$build"
mkdir -p "$build/config"

# Name the junk input .gds only under build, because GDS files are never committed
cp "$fixed/junk_gds.bin" "$build/junk.gds"
if ! GUARD_RING_CASES=$cases magic -dnull -noconsole -rcfile "$rcfile" \
        $fixed/draw.tcl </dev/null >"$build/draw.log" 2>&1 \
        || ! grep -q '^draw done' "$build/draw.log"; then
    report fail draw "Magic could not draw the cases, see $build/draw.log"
    echo "$passed passed, $failed failed"
    exit 1
fi

# closed rings
expect closed_mag 0 '^guard_ring gr_closed pass$' -- $cases/gr_closed.mag
expect closed_gds 0 '^guard_ring gr_closed pass$' -- $cases/gr_closed.gds
expect kit_devices_gds 0 '^guard_ring gr_kit pass$' -- $cases/gr_kit.gds
expect abutting_sides 0 '^guard_ring gr_abut pass$' -- $cases/gr_abut.mag

# open or missing rings
expect ptap_gap_mag 1 'gr_ptap_gap FAIL nmos at \(1\.425, 1\.000\) um lies outside a closed p-tap ring' \
    'n-tap' -- $cases/gr_ptap_gap.mag
expect ptap_gap_gds 1 'gr_ptap_gap FAIL nmos .* outside a closed p-tap ring' 'n-tap' -- $cases/gr_ptap_gap.gds
expect kit_gap_gds 1 'gr_kit_gap FAIL nmos .* outside a closed p-tap ring' 'n-tap' -- $cases/gr_kit_gap.gds
expect ntap_gap 1 'gr_ntap_gap FAIL pmos at \(5\.175, 1\.000\) um lies outside a closed n-tap ring' \
    'p-tap' -- $cases/gr_ntap_gap.mag
expect no_ring 1 'gr_no_ring FAIL nmos .* p-tap ring .*, and pmos .* n-tap ring' -- $cases/gr_no_ring.mag
expect corner_touch 1 'gr_corner FAIL nmos .* outside a closed p-tap ring' 'n-tap' -- $cases/gr_corner.mag
expect swapped_rings 1 'gr_swapped FAIL nmos .* p-tap ring .*, and pmos .* n-tap ring' -- $cases/gr_swapped.mag
expect lvt_outside 1 'gr_lvt FAIL nmoslvt at \(8\.000, 1\.000\) um lies outside a closed p-tap ring' \
    -- $cases/gr_lvt.mag
expect no_devices 1 'gr_no_devices FAIL no MOS device' -- $cases/gr_no_devices.mag

# bad layout inputs
expect missing_layout 1 'gr_gone FAIL layout file .*gr_gone\.gds not found' -- $cases/gr_gone.gds
expect junk_gds 1 'junk FAIL .*junk\.gds is not a GDS file' -- $build/junk.gds
expect junk_mag 1 'junk FAIL .*junk\.mag is not a Magic file' -- $fixed/junk.mag
expect other_kit_mag 1 'nokit FAIL .*nokit\.mag is not drawn in sky130A' -- $fixed/nokit.mag
expect missing_subcell 1 'missing_sub FAIL subcell gr_absent_child .* could not be read' -- $fixed/missing_sub.mag
expect cell_not_in_gds 1 'other FAIL cell other not found in' -- other=$cases/gr_closed.gds
expect unknown_format 1 'gr_closed FAIL .*draw\.tcl is neither GDS nor \.mag' -- gr_closed=$fixed/draw.tcl
expect one_bad_of_two 1 'gr_closed pass' 'summary: PASS' -- $cases/gr_closed.mag $build/junk.gds

# configurations
cat >"$build/config/limits.toml" <<'EOF'
kind = "analog"
kit = "sky130"
EOF
cat >"$build/config/good.toml" <<EOF
include = "$build/config/limits.toml"
[library]
cells = ["gr_closed", "gr_array"]
layout = "$cases/{cell}.gds"
[[cell]]
name = "gr_abut"
layout = "$cases/gr_abut.mag"
[[cell]]
name = "gr_later"
layout = ""
EOF
expect config_pass 0 'summary: PASS \(3 cells\)' 'FAIL' -- $build/config/good.toml
expect config_note 0 'guard_ring note: gr_later has no layout yet' -- $build/config/good.toml

cat >"$build/config/vars.toml" <<EOF
[vars]
cases = "$cases"
[[cell]]
name = "gr_closed"
layout = "\$cases/{cell}.mag"
EOF
expect config_vars 0 '^guard_ring gr_closed pass$' -- $build/config/vars.toml

for order in "gr_closed gr_ptap_gap" "gr_ptap_gap gr_closed"; do
    set -- $order
    cat >"$build/config/mixed_$1.toml" <<EOF
[library]
layout = "$cases/{cell}.mag"
[[cell]]
name = "$1"
[[cell]]
name = "$2"
EOF
    expect "config_mixed_$1_first" 1 'summary: FAIL \(1 of 2 cells failed\)' -- $build/config/mixed_$1.toml
done

cat >"$build/config/no_layout.toml" <<'EOF'
[[cell]]
name = "gr_later"
layout = ""
EOF
expect config_no_layout 1 'FAIL configuration .* lists no cell with a layout' -- $build/config/no_layout.toml

cat >"$build/config/bad_include.toml" <<'EOF'
include = "signoff/nokit_absent.limits.toml"
[[cell]]
name = "gr_closed"
layout = "build/gds/gr_closed.gds"
EOF
expect config_bad_include 1 'FAIL configuration .* unreadable: .*nokit_absent' -- $build/config/bad_include.toml

cat >"$build/config/missing_cell.toml" <<EOF
[[cell]]
name = "gr_elsewhere"
layout = "$cases/gr_closed.gds"
EOF
expect config_cell_not_found 1 'gr_elsewhere FAIL cell gr_elsewhere not found' -- $build/config/missing_cell.toml
expect config_missing 1 'FAIL configuration .*absent\.toml unreadable' -- $build/config/absent.toml
expect config_garbled 1 'FAIL configuration .*garbled\.toml unreadable' -- $fixed/garbled.toml
: >"$build/config/empty.toml"
expect config_empty_file 1 'FAIL configuration .*empty\.toml lists no cell with a layout' -- $build/config/empty.toml

# Magic's own status
for pair in "gr_closed 0" "gr_no_ring 1"; do
    set -- $pair
    GUARD_RING_ARGS=$cases/$1.mag GUARD_RING_WORK=$build/work/direct_$1 \
        magic -dnull -noconsole -rcfile "$rcfile" checks/guard_ring.tcl </dev/null >"$build/direct_$1.log" 2>&1
    status=$?
    if [ $status -eq "$2" ]; then
        report ok "magic_status_$1"
    else
        report fail "magic_status_$1" "Magic exited with $status, expected $2"
    fi
done

GUARD_RING_ARGS=$cases/gr_closed.mag GUARD_RING_WORK=/dev/null/work \
    magic -dnull -noconsole -rcfile "$rcfile" checks/guard_ring.tcl </dev/null >"$build/direct_error.log" 2>&1
status=$?
if [ $status -eq 1 ] && grep -q 'summary: FAIL (internal error' "$build/direct_error.log"; then
    report ok magic_status_internal_error
else
    report fail magic_status_internal_error "Magic exited with $status"
fi

checks/run_guard_ring.sh >/dev/null 2>&1
status=$?
if [ $status -eq 1 ]; then
    report ok no_arguments
else
    report fail no_arguments "status $status"
fi

# time a cell of 96 devices
start=$(date +%s%N)
expect array_96_devices 0 '^guard_ring gr_array pass$' -- $cases/gr_array.gds
echo "     gr_array took $((($(date +%s%N) - start) / 1000000)) ms"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
