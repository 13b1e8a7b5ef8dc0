#!/usr/bin/env bash
# Cases of the second si_memcell review
#
#   doc/review/v2/run.sh [reviewed|current|extracted] [mismatch]
#
# Runs every deck of this folder on the netlist that was reviewed (kept here),
# on the current netlist of the schematic, or on the netlist that signoff
# extracts from the layout (with its wiring capacitance), and prints the figures each
# deck ends with. With mismatch it runs eps_q_mismatch.template at the fixed
# seeds 1 to 30 instead and prints the largest magnitude. A deck that ngspice
# cannot finish is reported and the script exits 1.
set -euo pipefail
cd "$(dirname "$0")/../../.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export OMP_NUM_THREADS=1
which=${1:-current}
mode=${2:-cases}
here=doc/review/v2
case $which in
    reviewed) netlist=$here/si_memcell_reviewed.spice ;;
    current) make -s build/xschem/si_memcell.spice; netlist=build/xschem/si_memcell.spice ;;
    extracted)
        make -s build/xschem/si_memcell.spice build/gds/si_memcell.gds
        signoff extract signoff/si_bpdsm.toml si_memcell > /dev/null
        netlist=build/extracted/si_memcell.spice ;;
    *) echo "run.sh: say reviewed, current or extracted" >&2; exit 1 ;;
esac
out=build/review/v2/$which
rm -rf "$out"
mkdir -p "$out"

# Add 30 fF on each memory drain for the wiring case
sed 's/^\.ends/CDP drainp VSS 30f\nCDN drainn VSS 30f\n.ends/' "$netlist" > "$out/netlist_cd30.spice"
cp "$netlist" "$out/netlist.spice"
sed "s#\$PDK_ROOT#$PDK_ROOT#g" $here/corners.lib > "$out/corners.lib"

# Write the mismatch decks, one a seed
if [ "$mode" = mismatch ]; then
    for seed in $(seq 1 30); do
        sed -e "s#NETLIST#$PWD/$out/netlist.spice#" -e "s#SEED#$seed#g" -e "s#\$PDK_ROOT#$PDK_ROOT#g" \
            -e "s#^\.control#.control\nset num_threads=1#" $here/eps_q_mismatch.template > "$out/seed$seed.spice"
    done
    ls "$out"/seed*.spice | xargs -P 2 -I{} sh -c 'ngspice -b {} > {}.log 2>&1 || echo failed > {}.failed'
    worst=0
    for seed in $(seq 1 30); do
        log=$out/seed$seed.spice.log
        if [ -f "$out/seed$seed.spice.failed" ] || ! grep -q '^qp = ' "$log"; then
            echo "seed $seed: ngspice failed, see $log"
            exit 1
        fi
        awk -v s=$seed '/^qp = /{p=$3} /^qn = /{n=$3} END{printf "seed %d: eps_q %+.4f %% (+J/2), %+.4f %% (-J/2)\n", s, p, n}' "$log"
    done | tee "$out/seeds.txt"
    awk '{for (i = 4; i <= 7; i += 3) {v = $i + 0; if (v < 0) v = -v; if (v > w) {w = v; s = $2; sub(":", "", s)}}} END{printf "largest magnitude: %.4f %% at %s\n", w, s}' "$out/seeds.txt"
    exit 0
fi

# Run the decks two at a time
status=0
for deck in $here/*.spice; do
    name=$(basename "$deck" .spice)
    [ "${name#si_memcell}" = "$name" ] || continue
    # Extraction renames the devices, so decks that probe them by name are left out there
    if [ "$which" = extracted ] && grep -q '@m\.' "$deck"; then
        echo "$name probes devices by their schematic names, which extraction renames" > "$out/$name.skipped"
        continue
    fi
    sed -e "s#NETLIST_CD30#$PWD/$out/netlist_cd30.spice#" -e "s#NETLIST#$PWD/$out/netlist.spice#" \
        -e "s#CORNERS#$PWD/$out/corners.lib#" -e "s#\$PDK_ROOT#$PDK_ROOT#g" \
        -e "s#^\.control#.control\nset num_threads=1#" "$deck" > "$out/$name.spice"
done
ls "$out"/*.spice | grep -v netlist | xargs -P 2 -I{} sh -c 'ngspice -b {} > {}.log 2>&1 || echo failed > {}.failed'
for skipped in "$out"/*.skipped; do
    [ -f "$skipped" ] || continue
    echo "== $(basename "$skipped" .skipped)"
    echo "   skipped: $(cat "$skipped")"
done
for deck in "$out"/*.spice; do
    name=$(basename "$deck" .spice)
    case $name in netlist*) continue ;; esac
    echo "== $name"
    if [ -f "$deck.failed" ] || grep -qiE '^error|fatal' "$deck.log"; then
        echo "   ngspice failed, see $deck.log"
        status=1
        continue
    fi
    grep -E '^[a-z0-9_]+ = ' "$deck.log" | sed 's/^/   /'
done
exit $status
