#!/bin/sh
# Source and drain capacitance of the schematic against Magic's extraction, outside CI.
set -eu
cd "$(dirname "$0")"
study=$(pwd)
. ../ngspice.sh
root=$(cd ../.. && pwd)
cells="mos_n mos_n_l030"
variants="schematic perimeter_old magic_devices magic_wiring"
branches="zero plus minus"

for tool in make signoff ngspice python3 stdbuf git cmp; do
    if ! command -v "$tool" > /dev/null; then
        echo "$tool: not found" >&2
        exit 1
    fi
done
export OMP_NUM_THREADS=1 PYTHONDONTWRITEBYTECODE=1

rm -rf runs
mkdir -p runs

# views and extraction
make -C "$root"
(cd "$root" && signoff extract signoff/lna.toml $cells --to "$study/runs/extracted")
mkdir -p runs/cells
for cell in $cells; do
    if [ ! -s "runs/extracted/$cell.spice" ]; then
        echo "runs/extracted/$cell.spice: not written" >&2
        exit 1
    fi

    # the layout is drawn by the generator as it is now, so cells/ must match it
    if ! cmp -s "$root/cells/$cell.spice" "$root/build/spice/$cell.spice"; then
        echo "cells/$cell.spice differs from build/spice/$cell.spice, so it does not describe the GDS" >&2
        exit 1
    fi
    cp "$root/cells/$cell.spice" runs/cells/
done

# revision the figures belong to
{
    echo "commit $(git -C "$root" rev-parse --short HEAD)"
    git -C "$root" status --short -- islib cells | sed 's/^/changed /'
} > runs/revision.txt

# source netlist of a variant
source_of() {
    case $2 in
        schematic|perimeter_old) echo "$study/runs/cells/$1.spice" ;;
        magic_devices|magic_wiring) echo "$study/runs/extracted/$1.spice" ;;
    esac
}

# offset of S for each branch of the dummies
offset_of() {
    case $1 in
        zero) echo 0 ;;
        plus) echo 1e-6 ;;
        minus) echo -1e-6 ;;
    esac
}

# run CELL VARIANT BRANCH
run() {
    folder=runs/$1/$2/$3
    mkdir -p "$folder"
    cp "$(source_of "$1" "$2")" "$folder/source.spice"
    python3 netlists.py "$2" "$folder/source.spice" "$folder/netlist.spice"
    sed -e "s/@CELL@/$1/g" -e "s/@OFFSET@/$(offset_of "$3")/g" bench.spice > "$folder/bench.spice"
    printf '.lib %s tt\n.temp 27\n' "$library" > "$folder/corner.spice"

    spice_run "$folder" bench.spice
}

for cell in $cells; do
    for variant in $variants; do
        for branch in $branches; do
            run "$cell" "$variant" "$branch"
        done
    done
done

python3 summary.py > runs/summary.txt || status=$?
cat runs/summary.txt
exit "${status:-0}"
