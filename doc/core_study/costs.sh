#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# costs.sh    CPU seconds of a deck on the netlist of a signoff run
# ---------------------------------------------------------------------------
# usage: doc/core_study/costs.sh RUN_FOLDER DECK OUT_FOLDER [OPTION_LINE]
# RUN_FOLDER is a folder that `signoff run` or `signoff sim` left for one
# corner (run.sp and cells.spice). DECK is a deck with a title line, run
# under that folder's header (models, corner, parameters, cells), or "-"
# for the folder's own run.sp as signoff ran it; $ROOT in a deck is this
# checkout. OPTION_LINE, such as
# ".option klu", goes in before the first .control line. The run uses
# signoff's start-up lines and one thread.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$1
deck=$2
out=$3
option=${4:-}
[ -f "$run/run.sp" ] && [ -f "$run/cells.spice" ] || { echo "costs: no run.sp and cells.spice in $run" >&2; exit 2; }
[ "$deck" = "-" ] || [ -f "$deck" ] || { echo "costs: no deck $deck" >&2; exit 2; }
mkdir -p "$out/spice"
printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
    'set ngbehavior=hsa' > "$out/spice/.spiceinit"
cp "$run/cells.spice" "$out/cells.spice"
if [ "$deck" = "-" ]; then
    name=run
    cp "$run/run.sp" "$out/run.body"
else
    name=$(basename "$deck" .sp)
    { head -1 "$deck"; sed -n '2,/^\.include cells\.spice/p' "$run/run.sp"; tail -n +2 "$deck"; } \
        | sed "s#\$ROOT#$root#g" > "$out/run.body"
fi
awk -v line="$option" 'line != "" && !done && /^\.control/ {print line; done = 1} {print}' \
    "$out/run.body" > "$out/$name.sp"
grep -q '^\.control' "$out/$name.sp" || { echo "costs: no .control in the deck" >&2; exit 2; }
cd "$out"
status=0
SPICE_USERINIT_DIR="$out/spice" OMP_NUM_THREADS=1 \
    /usr/bin/time -f "cpu_s = %U %S" -o "$name.time" ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?
awk '{print "cpu_s = " $3 + $4}' "$name.time"
grep -E '^[a-z0-9_]+ = ' "$name.log" | head -40 || true
exit $status
