#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# make_cc_reference.sh    reference layout of a small array, older tiler
# ---------------------------------------------------------------------------
# Builds the array {1 2 4 8 16} with the tiler and the leaf cells as they
# stood at COMMIT and writes it to tests/cases/cc_array_reference. The
# layout test builds the same array with the work tree and XORs the two.
set -euo pipefail
commit=${1:?usage: make_cc_reference.sh COMMIT}
root=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

git -C "$root" archive "$commit" tcl cells | tar -x -C "$work"
cat > "$work/build.tcl" <<TCL
lappend auto_path {$work/tcl}
package require becktile
addpath {$work/cells}
becktile::cc_array cc_ref {1 2 4 8 16}
cellname property cc_ref generated_by {tests/cases/make_cc_reference.sh, tiler at $commit}
save cc_ref
load cc_ref_exit
save cc_ref_exit
quit -noprompt
TCL
cd "$work"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" build.tcl </dev/null >build.log 2>&1
for cell in cc_ref cc_ref_exit; do
    grep -v '^timestamp' "$cell.mag" > "$root/tests/cases/cc_array_reference/$cell.mag"
done
