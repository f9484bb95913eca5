#!/bin/sh
# Runs every deck of the review, one ngspice at a time, each in its own folder under runs/.
set -eu
cd "$(dirname "$0")"
export OMP_NUM_THREADS=1
library=/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice

corner_lines() {
    case $1 in
        tt) process=tt temperature=27 ;;
        ss_cold) process=ss temperature=-40 ;;
        ss_hot) process=ss temperature=125 ;;
        ff_hot) process=ff temperature=125 ;;
        ff_cold) process=ff temperature=-40 ;;
    esac
    printf '.lib %s %s\n.temp %s\n' "$library" "$process" "$temperature"
}

# run DECK CORNER [FILE TO COPY IN]
run() {
    folder=runs/$1/$2
    rm -rf "$folder"
    mkdir -p "$folder"
    corner_lines "$2" > "$folder/corner.spice"
    if [ $# -gt 2 ]; then cp "$3" "$folder/"; fi
    if ! (cd "$folder" && ngspice -b "../../../$1.spice" > out.log 2>&1); then
        echo "$folder: ngspice failed" >&2
        exit 1
    fi
    # a run with any error or missing vector is not a result, while the kit's own
    # parameter-check warnings on the ff models are expected
    failure='error|checkvalid|not available|singular|too small|no convergence'
    if grep -Eiq "$failure" "$folder/out.log"; then
        grep -Ei "$failure" "$folder/out.log" | head -5 >&2
        echo "$folder: failed, see out.log" >&2
        exit 1
    fi
    echo "$folder"
}

corners="ss_cold tt ss_hot ff_hot ff_cold"

for corner in $corners; do
    run case1_x1 "$corner"
    run case1_m2 "$corner"
done

# the fix is judged at the M2 width found at tt
for corner in $corners; do
    run case1_fix "$corner" runs/case1_m2/tt/m2_width.spice
done

run case2_m1 tt
run case2_m3 tt
run case2_m3_reuse tt

python3 summary.py | tee runs/summary.txt
