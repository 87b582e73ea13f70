#!/bin/sh
# ==========================================================================
# lvs_kit.sh  one cell through the kit's KLayout LVS deck
# ==========================================================================
set -u

# JOINED names the nets, split by commas, whose labelled pieces the level
# above joins in metal; the deck takes each as one net.
if [ $# -lt 3 ] || [ $# -gt 4 ]; then
    echo "usage: lvs_kit.sh LAYOUT SCHEMATIC RUN_FOLDER [JOINED]" >&2
    exit 2
fi
layout=$1
schematic=$2
folder=$3
joined=${4:-}
case $joined in
    *[!A-Za-z0-9_,]*|,*|*,|*,,*)
        echo "lvs-kit: joined nets '$joined' are not names split by commas" >&2
        exit 2 ;;
esac
cell=$(basename "$layout" .gds)
deck=${LVS_DECK:-$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py}
mode=${LVS_MODE:-deep}
python=${PYTHON_EXE:-python3}

# ---------------------------------------------------------------- inputs
for file in "$layout" "$schematic" "$deck"; do
    if [ ! -f "$file" ]; then
        echo "lvs-kit $cell: missing $file" >&2
        exit 2
    fi
done

# The folder is emptied first, so that no earlier log can pass this run.
rm -rf "$folder"
mkdir -p "$folder"

# The deck reads MOS devices only as M elements, MIM capacitors only as C
# elements and taps only as R elements with area and perimeter, not as the
# X instances that xschem writes.
awk '
    /^X.* sg13_[lh]v_[np]mos / { sub(/^X/, "M"); print; next }
    /^X[^ ]* [^ ]* [^ ]* cap_cmim / { sub(/^X/, "C"); print; next }
    /^X[^ ]* [^ ]* [^ ]* [np]tap1 / {
        for (i = 5; i <= NF; i++) {
            split($i, pair, "=")
            size[pair[1]] = pair[2]
        }
        printf "%s %s %s %s A=%.6gp P=%.6gu\n", substr($1, 2), $2, $3, $4, size["w"] * size["l"] * 1e12, 2 * (size["w"] + size["l"]) * 1e6
        next
    }
    { print }
' "$schematic" > "$folder/$cell.cdl"

# ---------------------------------------------------------------- deck
start=$(date +%s)
"$python" "$deck"                          \
    --layout="$layout"                     \
    --netlist="$folder/$cell.cdl"          \
    --run_dir="$folder"                    \
    --topcell="$cell"                      \
    --run_mode="$mode"                     \
    ${joined:+--implicit_nets="$joined"}   \
    --combine_devices > "$folder/deck.out" 2>&1
status=$?
seconds=$(( $(date +%s) - start ))

# ---------------------------------------------------------------- verdict
# The deck exits 0 on a mismatch too, so only its log line decides.
# A compared mismatch exits 1 and a run without a verdict exits 2.
log=$folder/$cell.log
if [ -f "$log" ] && grep -q 'Congratulations! Netlists match.' "$log"; then
    echo "lvs-kit $cell: match${joined:+ with $joined joined above}, ${seconds} s"
    exit 0
fi
if [ -f "$log" ] && grep -q "Netlists don't match" "$log"; then
    echo "lvs-kit $cell: mismatch, ${seconds} s, see $log" >&2
    exit 1
fi
echo "lvs-kit $cell: no verdict in $log, deck status $status, see $folder/deck.out" >&2
exit 2
