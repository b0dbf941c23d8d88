#!/usr/bin/env bash
# Solver limits are counts: a leaf solved on a busy machine is byte-identical to the same leaf
# solved on a quiet one and to the library's copy.
#   tests/solve_load.sh TOOL MAGDIR RESULTDIR LEAF...  (make check: mirror_co tdc_latch)     (LEAF as in cells/leaves.txt)
# Busy: nproc `yes > /dev/null` jobs, ended by their PIDs. Result: solve-load__<leaves>.txt.
set -u
tool=$(realpath "$1") magdir=$2 res=$3; shift 3
leaves=("$@")
subj=$(IFS=_; echo "${leaves[*]}")
work=$(mktemp -d); hogs=()
cleanup() { [ ${#hogs[@]} -gt 0 ] && kill "${hogs[@]}" 2>/dev/null; rm -rf "$work"; }
trap cleanup EXIT
solve() {  # solve LEAF DIR
    local args; args=$(awk -v c="$1" '$1 == c {$1 = ""; print}' cells/leaves.txt)
    mkdir -p "$2" && "$tool" leaf $args -o "$2/$1.mag" > "$2/$1.txt" 2>&1
}
bad=()
for c in "${leaves[@]}"; do solve "$c" "$work/quiet" || bad+=("$c quiet: $(tail -1 "$work/quiet/$c.txt")"); done
for _ in $(seq "$(nproc)"); do yes > /dev/null & hogs+=($!); done
for c in "${leaves[@]}"; do solve "$c" "$work/busy" || bad+=("$c busy: $(tail -1 "$work/busy/$c.txt")"); done
kill "${hogs[@]}" 2>/dev/null; wait "${hogs[@]}" 2>/dev/null; hogs=()
for c in "${leaves[@]}"; do
    cmp -s "$work/quiet/$c.mag" "$work/busy/$c.mag" || bad+=("$c: busy .mag differs from quiet")
    cmp -s "$work/quiet/$c.mag" "$magdir/$c.mag" || bad+=("$c: differs from $magdir/$c.mag")
done
times=$(for c in "${leaves[@]}"; do printf '%s %s/%s s ' "$c" "$(grep -o 'solved in [0-9.]*' "$work/quiet/$c.txt" | cut -d' ' -f3)" \
    "$(grep -o 'solved in [0-9.]*' "$work/busy/$c.txt" | cut -d' ' -f3)"; done)
if [ ${#bad[@]} -eq 0 ]; then line="PASS solve-load $subj (quiet/busy solve: ${times% })"
else line="FAIL solve-load $subj: $(printf '%s; ' "${bad[@]}")"; fi
mkdir -p "$res"; echo "$line" | tee "$res/solve-load__$subj.txt"
