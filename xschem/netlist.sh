#!/bin/bash
# Netlist one xschem cell
set -u -o pipefail

fail() {
    echo "netlist.sh: FAIL: $*" >&2
    exit 1
}

if [ $# -ne 1 ] || [ -z "$1" ]; then
    echo "usage: xschem/netlist.sh NAME | tb/NAME   (netlists xschem/NAME.sch into build/xschem/NAME.spice)" >&2
    exit 1
fi
name=$(basename "$1" .sch)
folder=$(dirname "$1")
case $folder in
    .) testbench=0; folder= ;;
    tb) testbench=1 ;;
    *) fail "a schematic lies in xschem/ or xschem/tb/, not in $folder" ;;
esac
root=$(cd "$(dirname "$0")/.." && pwd)
schematic=$root/xschem/${folder:+$folder/}$name.sch
rcfile=$root/xschem/xschemrc
out_dir=${NETLIST_DIR:-$root/build/xschem${folder:+/$folder}}
netlist=$out_dir/$name.spice
log=$out_dir/$name.log

# Check the inputs and tools
[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$rcfile" ] || fail "no rc file $rcfile"
command -v xschem > /dev/null || fail "xschem not found on PATH"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
mkdir -p "$out_dir" || fail "cannot create $out_dir"
rm -f "$netlist" "$log"

# Run xschem under a private HOME with its own .xschem folder, because
# without one some batch runs exit 1 and write no netlist.
home=$(mktemp -d "$out_dir/home.XXXXXX") || fail "cannot create a private HOME"
trap 'rm -rf "$home"' EXIT
mkdir -p "$home/.xschem"

# Netlist with the undo buffer in memory, because many runs within one
# second collide on the disk undo files.
echo "netlist.sh: netlisting $schematic"
HOME=$home xschem -n -s -q -x -r --rcfile "$rcfile" -o "$out_dir" -N "$name.spice" \
    --tcl "set undo_type memory; set top_is_subckt $((1 - testbench)); set bespice_listen_port {}" \
    "$schematic" < /dev/null > "$log" 2>&1
status=$?
[ $status -eq 0 ] || fail "xschem exited with status $status, see $log"

# Check the netlist
[ -f "$netlist" ] || fail "xschem wrote no netlist, see $log"
[ -s "$netlist" ] || fail "$netlist is empty"
if [ $testbench -eq 0 ]; then
    grep -qi "^\.subckt $name " "$netlist" || fail "$netlist has no .subckt $name line"
    grep -qi '^\.ends' "$netlist" || fail "$netlist has no .ends line"
else
    grep -qi '^\.end$' "$netlist" || fail "$netlist has no .end line"
fi
if grep -Eq '(memcell|bias|resonator)_size error' "$log"; then
    grep -E '(memcell|bias|resonator)_size error' "$log" | sort -u >&2
    fail "size lookups failed, see $log"
fi
if grep -qi 'tcleval' "$netlist"; then
    fail "$netlist still holds tcleval text"
fi
if grep -v '^\*' "$netlist" | grep -q '@'; then
    fail "$netlist holds unsubstituted @ attributes"
fi

# Catch a failed tcleval, which xschem replaces by a lone '?'
if grep -v '^\*' "$netlist" | grep -Eq '(=|^|[[:space:]])\?([[:space:]]|$)'; then
    fail "$netlist holds '?' values from a failed tcleval, see $log"
fi

devices=$(grep -c '^[Xx]' "$netlist")
echo "netlist.sh: wrote $netlist ($devices devices)"
