#!/bin/sh
# Runs every deck of the review, one ngspice at a time, each in its own folder under runs/.
set -eu
cd "$(dirname "$0")"
study=$(pwd)
. ../ngspice.sh

export OMP_NUM_THREADS=1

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

# run_in FOLDER BEHAVIOUR DECK CORNER [FILE TO COPY IN]
run_in() {
    folder=$1 behaviour=$2 deck=$3 corner=$4
    rm -rf "$folder"
    mkdir -p "$folder"
    corner_lines "$corner" > "$folder/corner.spice"
    if [ $# -gt 4 ]; then cp "$5" "$folder/"; fi

    spice_run "$folder" "$study/$deck.spice" "$behaviour"
}

# run DECK CORNER [FILE TO COPY IN]
run() {
    deck=$1 corner=$2
    shift 2
    run_in "runs/$deck/$corner" hsa "$deck" "$corner" "$@"
}

# finger check, with and without hsa
run_in runs/fingers/hsa hsa fingers tt
run_in runs/fingers/default default fingers tt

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

python3 summary.py > runs/summary.txt
cat runs/summary.txt
