#!/bin/bash
# si_memcell review decks

cd "$(dirname "$0")" || exit 1
mkdir -p logs

# List the decks, leaving out the cell netlists they include
decks=$(ls *.spice | grep -v '^si_memcell')
count=$(echo "$decks" | wc -w)
echo "running $count decks, two at a time"

# Run each deck with one thread (set in .spiceinit) and note when it ends
run_one() {
    name=${1%.spice}
    ngspice -b "$1" > "logs/$name.log" 2>&1
    echo "$?" > "logs/$name.rc"
    echo "finished $name"
}
export -f run_one
echo "$decks" | tr ' ' '\n' | xargs -P 2 -I {} bash -c 'run_one {}'

# Print the figures of every deck, and flag a deck that printed none
echo
failed=0
for deck in $decks; do
    name=${deck%.spice}
    figures=$(grep -E '^[a-z][a-z0-9_]* = ' "logs/$name.log" | tr -s ' ' | paste -sd ';' -)
    rc=$(cat "logs/$name.rc")
    if [ -z "$figures" ] || [ "$rc" != 0 ]; then
        echo "$name: did not run (exit $rc, see logs/$name.log)"
        failed=$((failed + 1))
    else
        echo "$name: $figures"
    fi
done
echo
echo "$failed of $count decks did not run"
