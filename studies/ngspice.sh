# ngspice in a run folder of a study, with the kit set up as the sign-off sets it up.
# Sourced by the study scripts, it sets library to the kit's model library.

if [ -z "${PDK_ROOT:-}" ]; then
    echo "PDK_ROOT is not set, so the sky130A models cannot be found" >&2
    exit 1
fi
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
if [ ! -f "$library" ]; then
    echo "$library: not found" >&2
    exit 1
fi

# spice_run FOLDER DECK [default]
# Runs DECK in FOLDER with ngbehavior=hsa, or without it when the third word is
# default. A log with an error, a warning, a missing vector or a NaN, or without
# the hsa note, stops the study.
spice_run() {
    spice_folder=$1 spice_deck=$2 spice_behaviour=${3:-hsa}
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        if [ "$spice_behaviour" = hsa ]; then echo "set ngbehavior=hsa"; fi
    } > "$spice_folder/.spiceinit"

    # stdbuf keeps ngspice's stderr from landing inside a printed number
    if ! (cd "$spice_folder" && SPICE_USERINIT_DIR=$(pwd) OMP_NUM_THREADS=1 stdbuf -oL ngspice -b "$spice_deck" > out.log 2>&1); then
        echo "$spice_folder: ngspice failed, see out.log" >&2
        exit 1
    fi

    failure='error|warning|checkvalid|not available|no such vector|singular|too small|no convergence|\bnan\b'
    if grep -Eiq "$failure" "$spice_folder/out.log"; then
        grep -Ei "$failure" "$spice_folder/out.log" | head -5 >&2
        echo "$spice_folder: failed, see out.log" >&2
        exit 1
    fi
    if [ "$spice_behaviour" = hsa ] && ! grep -q "Compatibility modes selected: hs a" "$spice_folder/out.log"; then
        echo "$spice_folder: ngspice did not read .spiceinit, so hsa is not in effect" >&2
        exit 1
    fi
    echo "$spice_folder"
}
