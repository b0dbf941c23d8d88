#!/usr/bin/env bash
# Bad input to `ixslice leaf`, `array` and `compare`: a one-line error, non-zero exit, nothing on
# stdout (no solve ran), nothing written. Also the cell names -o must match, --version, the help
# texts, `make install`, and the array .mag's relative `use` paths (Magic from another cwd).
# Usage: tests/cli.sh TOOL RESULTDIR
set -u
tool=$(realpath "$1") res=$2
repo=$(cd "$(dirname "$0")/.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$res"

result() {  # name, "" for PASS or the reason of a FAIL
    local line="PASS cli $1"
    [ -z "$2" ] || line="FAIL cli $1: $2"
    echo "$line" | tee "$res/cli__$1.txt"
}
expect_error() {  # name, expected message fragment, command...
    local name=$1 frag=$2; shift 2
    local err out rc
    out=$("$@" 2>"$tmp/err"); rc=$?; err=$(cat "$tmp/err")
    if [ $rc -ne 0 ] && [ "$(printf '%s\n' "$err" | wc -l)" -eq 1 ] && [[ $err == *"$frag"* ]] && [ -z "$out" ] \
        && [ -z "$(ls -A "$tmp/out")" ]; then
        result "$name" ""
    else
        result "$name" "rc=$rc, said '$err', printed '$out', wrote '$(ls -A "$tmp/out")'"
    fi
    rm -rf "$tmp/out"; mkdir -p "$tmp/out"
}
expect_cell() {  # name, cell, output .mag, command...: exit 0, prints the cell first, writes the .mag only
    local name=$1 cell=$2 mag=$3; shift 3
    local out rc extra
    out=$("$@" 2>"$tmp/err"); rc=$?
    extra=$(ls -A "$(dirname "$mag")" | grep -vx "$(basename "$mag")")  # no temporary or probe file left
    if [ $rc -eq 0 ] && [ "${out%%:*}" = "$cell" ] && [ -s "$mag" ] && [ "$(head -1 "$mag")" = magic ] \
        && [ "$(tail -1 "$mag")" = "<< end >>" ] && [ -z "$extra" ]; then
        result "$name" ""
    else
        result "$name" "rc=$rc, printed '$(head -1 <<<"$out")', said '$(head -1 "$tmp/err")', $mag $([ -s "$mag" ] && echo written || echo missing), also '$extra'"
    fi
}
mkdir -p "$tmp/out" "$tmp/ro"; chmod 555 "$tmp/ro"

expect_error unknown_leaf "unknown leaf" "$tool" leaf nosuchcell -o "$tmp/out/nosuchcell.mag"
expect_error fractional_pitch "not a whole number" "$tool" leaf cmmf_carry --pitch 8.5 -o "$tmp/out/cmmf_carry.mag"
expect_error small_pitch "below the 8-track" "$tool" leaf cmmf_carry --pitch 6 -o "$tmp/out/cmmf_carry.mag"
expect_error wrong_name "must be named" "$tool" leaf tap -o "$tmp/out/other.mag"
expect_error bad_option "takes no option" "$tool" leaf tap --drive 4 -o "$tmp/out/tap.mag"
expect_error bad_drive "--drive must be" "$tool" leaf ctrl_drv --drive 3 -o "$tmp/out/ctrl_drv_3.mag"
expect_error bad_pulse_use "--for must be carry or sum" "$tool" leaf pulsegen --for data -o "$tmp/out/pulsegen.mag"
expect_error unsat "cmmf_carry at pitch 8: unsatisfiable" "$tool" leaf cmmf_carry --max-sites 6 -o "$tmp/out/cmmf_carry_max6.mag"
expect_error budget "no placement within the solver budget (raise --rlimit)" "$tool" leaf cmmf_carry --rlimit 1 -o "$tmp/out/cmmf_carry_r1.mag"
expect_error timeout_gone "solver limits are counts" "$tool" leaf cmmf_carry --timeout 600 -o "$tmp/out/cmmf_carry.mag"
expect_error bad_rlimit "--rlimit takes a whole number" "$tool" leaf cmmf_carry --rlimit 0 -o "$tmp/out/cmmf_carry.mag"
expect_error unknown_rule "no rule named" "$tool" leaf tap --drop-rule nosuch.1 -o "$tmp/out/tap.mag"
expect_error no_pdk "PDK_ROOT" env -u PDK_ROOT "$tool" leaf tap -o "$tmp/out/tap.mag"
# a wrong kit: the made-up name nokit, as the kit variable and as a PDK_ROOT without sky130A
expect_error nokit_name "unknown kit PDK=nokit" env PDK=nokit "$tool" leaf tap -o "$tmp/out/tap.mag"
mkdir -p "$tmp/nokit"
expect_error nokit_root "no sky130A under PDK_ROOT" env PDK_ROOT="$tmp/nokit" "$tool" leaf tap -o "$tmp/out/tap.mag"
expect_error compare_nokit "unknown kit PDK=nokit" env PDK=nokit "$tool" compare add16
touch "$tmp/file"
unw=$tmp/ro; [ "$(id -u)" -eq 0 ] && unw=$tmp/file  # root writes anywhere: a path under a file instead
expect_error unwritable "cannot write" "$tool" leaf tap -o "$unw/tap.mag"
expect_error unwritable_folder "cannot write" "$tool" leaf tap -o "$unw/new/folder/tap.mag"
# -o is checked before the solve, proven by count, not time: with --rlimit 1 a solve fails with
# "no placement within the solver budget" (case budget), so "cannot write" / "must be named" and an
# empty stdout mean that no solve ran
expect_error unwritable_before_solve "cannot write" "$tool" leaf cmmf_carry --rlimit 1 -o "$unw/cmmf_carry_r1.mag"
expect_error name_before_solve "must be named cmmf_carry_r1.mag" "$tool" leaf cmmf_carry --rlimit 1 -o "$tmp/out/cmmf_carry.mag"
# the folder of -o is made (mkdir -p); the write leaves no temporary or probe file beside the .mag
expect_cell new_folder tap "$tmp/new/a/b/tap.mag" "$tool" leaf tap -o "$tmp/new/a/b/tap.mag"

# one cell name per layout: options that change the layout change the name (-o must match it)
expect_error unbalanced_name "must be named dly_trim_1_2_4_nb.mag" "$tool" leaf dly_trim --weights 1,2,4 --balance none --rlimit 4000 -o "$tmp/out/dly_trim_1_2_4.mag"
expect_error balanced_name "must be named dly_trim_1_2_4.mag" "$tool" leaf dly_trim --weights 1,2,4 --balance rf -o "$tmp/out/dly_trim_1_2_4_nb.mag"
expect_error bad_balance "--balance takes rf or none" "$tool" leaf dly_trim --balance lr -o "$tmp/out/dly_trim_1_2_4.mag"
expect_error bad_weights "--weights takes whole numbers 1..8" "$tool" leaf dly_trim --weights 1,9 -o "$tmp/out/dly_trim_1_9.mag"
expect_error pitch_name "must be named ctrl_drv_4_p10.mag" "$tool" leaf ctrl_drv --drive 4 --pitch 10 -o "$tmp/out/ctrl_drv_4.mag"
expect_error max_sites_name "must be named ctrl_drv_4_max9.mag" "$tool" leaf ctrl_drv --drive 4 --max-sites 9 -o "$tmp/out/ctrl_drv_4.mag"
expect_error rlimit_name "must be named ctrl_drv_4_r8000.mag" "$tool" leaf ctrl_drv --drive 4 --rlimit 8000 -o "$tmp/out/ctrl_drv_4.mag"
# pitch: 8..16 tracks drawn (16 = 5.44 um, the kit's tallest row), taller refused
expect_error tall_pitch "pitch 17 tracks (5.78 um) is above 16" "$tool" leaf tap --pitch 17 -o "$tmp/out/tap_p17.mag"
expect_error pitch_40 "pitch 40 tracks (13.60 um) is above 16" "$tool" leaf tap --pitch 40 -o "$tmp/out/tap_p40.mag"
expect_cell pitch_16 tap_p16 "$tmp/p16/tap_p16.mag" "$tool" leaf tap --pitch 16 -o "$tmp/p16/tap_p16.mag"
# --drop-rule (fault injection) keeps the cell name, warns, and marks the .mag
expect_cell drop_rule tap "$tmp/drop/tap.mag" "$tool" leaf tap --drop-rule difftap.3 -o "$tmp/drop/tap.mag"
if ! grep -qx "string ixslice_dropped_rule difftap.3" "$tmp/drop/tap.mag"; then
    result drop_rule_mark "$tmp/drop/tap.mag has no 'string ixslice_dropped_rule difftap.3'"
elif [ "$("$tool" leaf tap --drop-rule difftap.3 -o "$tmp/drop/tap.mag" 2>&1 >/dev/null)" != \
      "ixslice: WARNING rule difftap.3 dropped (fault injection)" ]; then
    result drop_rule_mark "no warning on stderr"
else
    result drop_rule_mark ""
fi

# array (leaves from the library next to the tool: build/tool/ixslice -> build/mag)
leaves=$(dirname "$tool")/../mag
expect_error array_unknown_slice "unknown slice" "$tool" array col --bits 4 --slice nosuch --leaves "$leaves" -o "$tmp/out/col.mag"
expect_error array_zero_bits "--bits takes a whole number" "$tool" array col --bits 0 --slice enable --leaves "$leaves" -o "$tmp/out/col.mag"
expect_error array_bits_nan "--bits takes a whole number" "$tool" array col --bits four --slice enable --leaves "$leaves" -o "$tmp/out/col.mag"
expect_error array_no_slice "needs --slice" "$tool" array col --bits 4 --leaves "$leaves" -o "$tmp/out/col.mag"
expect_error array_wrong_name "must be named" "$tool" array col --bits 4 --slice enable --leaves "$leaves" -o "$tmp/out/other.mag"
expect_error array_no_leaves "not found" env -C "$tmp" "$tool" array col --bits 4 --slice enable --leaves "$tmp/ro" -o "$tmp/out/col.mag"
expect_error array_cmmf_zero_bits "--bits takes a whole number" "$tool" array add --bits 0 --slice cmmf --timing dly_trim --leaves "$leaves" -o "$tmp/out/add.mag"
expect_error array_cmmf_no_timing "needs --timing dly_trim" "$tool" array add --bits 4 --slice cmmf --leaves "$leaves" -o "$tmp/out/add.mag"
mkdir -p "$tmp/part"; cp "$leaves"/{tap,enable,dly_trim_1_2_4,cmmf_carry,cmmf_sum}.mag "$tmp/part/"  # no pulsegen
expect_error array_cmmf_missing_leaf "leaf pulsegen.mag not found" env -C "$tmp" "$tool" array add --bits 4 --slice cmmf --timing dly_trim --leaves "$tmp/part" -o "$tmp/out/add.mag"
expect_error array_tdc_no_timing "needs --timing dly_trim" "$tool" array tdc --bits 8 --slice tdc --leaves "$leaves" -o "$tmp/out/tdc.mag"
mkdir -p "$tmp/part_tdc" "$tmp/part_tdc2"; cp "$leaves"/{tap,fill_1,fill_2,ctrl_drv_4,dly_trim_1_2_4}.mag "$tmp/part_tdc/"  # no tdc_latch
cp "$leaves"/{tap,fill_1,fill_2,ctrl_drv_4,tdc_latch}.mag "$tmp/part_tdc2/"  # no dly_trim_1_2_4
expect_error array_tdc_missing_leaf "leaf tdc_latch.mag not found" env -C "$tmp" "$tool" array tdc --bits 8 --slice tdc --timing dly_trim --leaves "$tmp/part_tdc" -o "$tmp/out/tdc.mag"
expect_error array_unwritable "cannot write" "$tool" array col --bits 4 --slice enable --leaves "$leaves" -o "$unw/col.mag"
# before any work: the leaves are read before the routing, and a missing one is an error, so
# "cannot write" with a leaf folder that lacks pulsegen means that -o was checked first
expect_error array_unwritable_first "cannot write" "$tool" array add --bits 4 --slice cmmf --timing dly_trim --leaves "$tmp/part" -o "$unw/add.mag"
# the leaf folder is explicit: --leaves DIR, else build/mag of the cwd; nothing else is searched
# (here the output's folder holds every leaf, and the tool's own build/mag exists)
mkdir -p "$tmp/empty" "$tmp/beside"; cp "$leaves"/*.mag "$tmp/beside/"
expect_error array_no_leaf_folder "no leaf folder $tmp/nowhere (--leaves DIR" "$tool" array col --bits 4 --slice enable --leaves "$tmp/nowhere" -o "$tmp/out/col.mag"
expect_error array_default_leaves "no leaf folder build/mag" env -C "$tmp/empty" "$tool" array col --bits 4 --slice enable -o "$tmp/out/col.mag"
expect_error array_no_fallback "no leaf folder build/mag" env -C "$tmp/empty" "$tool" array col --bits 4 --slice enable -o "$tmp/beside/col.mag"
rm -f "$tmp/beside/col.mag"
# a missing leaf names its folder and the `ixslice leaf` command that makes it
expect_error array_missing_leaf_command "leaf pulsegen.mag not found in $tmp/part (make it: ixslice leaf pulsegen --for carry -o $tmp/part/pulsegen.mag;" \
    "$tool" array add --bits 4 --slice cmmf --timing dly_trim --leaves "$tmp/part" -o "$tmp/out/add.mag"
expect_error array_missing_trim_command "(make it: ixslice leaf dly_trim --weights 1,2,4 --balance rf -o $tmp/part_tdc2/dly_trim_1_2_4.mag;" \
    env -C "$tmp" "$tool" array tdc --bits 8 --slice tdc --timing dly_trim --leaves "$tmp/part_tdc2" -o "$tmp/out/tdc.mag"

# the array's `use` lines: relative to the array's folder, so that Magic finds every leaf from any
# cwd after the build folder is moved with its leaves
mkdir -p "$tmp/proj/build"; cp -r "$leaves" "$tmp/proj/build/mag"
(cd "$tmp/proj" && "$tool" array col2 --bits 2 --slice enable -o build/array/col2.mag > "$tmp/col2.log" 2>&1)
paths=$(awk '$1 == "use" {print $4}' "$tmp/proj/build/array/col2.mag" | sort -u | paste -sd' ')
mkdir -p "$tmp/moved/far"; mv "$tmp/proj/build" "$tmp/moved/far/build"
printf 'load %s\nselect top cell\nexpand\nputs "CHILDREN [llength [cellname list children]]"\nquit -noprompt\n' \
    "$tmp/moved/far/build/array/col2" > "$tmp/load.tcl"
mlog=$(cd / && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$tmp/load.tcl" </dev/null 2>&1)
read_ok=$(grep -cF "read from path $tmp/moved/far/build/array/../mag" <<<"$mlog")
missing=$(grep -cE "couldn't be read|unavailable|not found" <<<"$mlog")
if [ "$paths" = "../mag" ] && [ "$read_ok" -eq 3 ] && [ "$missing" -eq 0 ] && grep -q "^CHILDREN 3$" <<<"$mlog"; then
    result array_relative_use ""
else
    result array_relative_use "use paths '$paths' (want ../mag); Magic from / after the move: $read_ok of 3 leaves read from ../mag, $missing not found ($(head -1 "$tmp/col2.log"))"
fi

# `ixslice compare`: bad input stops before any flow runs
expect_error compare_unknown_design "no design nosuch" "$tool" compare nosuch
expect_error compare_bad_corner "unknown corner 'ff'" "$tool" compare add16 --corners tt,ff
expect_error compare_no_flow "FLOW_HOME is not set" env -u FLOW_HOME "$tool" compare add16
expect_error compare_bad_flow "no ORFS flow" env FLOW_HOME="$tmp/ro" "$tool" compare add16

# `ixslice --version` / -V: "ixslice X.Y.Z (commit)", X.Y.Z the project VERSION of CMakeLists.txt
want=$(sed -n 's/^project(ixslice VERSION \([0-9.]*\).*/\1/p' "$repo/CMakeLists.txt")
v=$("$tool" --version 2>&1); rc=$?; vs=$("$tool" -V 2>&1)
if [ $rc -eq 0 ] && [[ $v =~ ^ixslice\ ([0-9]+\.[0-9]+\.[0-9]+)\ \(([0-9a-f]{7,40}|unknown)\)$ ]] \
    && [ "${BASH_REMATCH[1]}" = "$want" ] && [ "$v" = "$vs" ]; then
    result version ""
else
    result version "rc=$rc, said '$v' (-V '$vs'), want 'ixslice $want (<commit>)'"
fi

# help: every option the library uses (cells/leaves.txt) and the tool's own options, the value
# ranges and the cell names they make; array and compare help likewise
help_has() {  # name, help text, fragment...: the text (its lines joined) holds every fragment
    local name=$1 text miss=(); text=$(tr -s '[:space:]' ' ' <<<"$2"); shift 2
    for f in "$@"; do [[ $text == *"$f"* ]] || miss+=("$f"); done
    if [ ${#miss[@]} -eq 0 ]; then result "$name" ""; else result "$name" "help lacks: ${miss[*]}"; fi
}
lh=$("$tool" leaf --help 2>&1)
mapfile -t lib_words < <(awk '!/^#/ && NF {print $1; print $2; for (i = 3; i <= NF; i++) if ($i ~ /^--/) print $i}' "$repo/cells/leaves.txt" | sort -u)
help_has help_leaf "$lh" "${lib_words[@]}" -o --pitch --max-sites --rlimit --drop-rule "--balance rf|none" "1..8" "1 to 4 bits" \
    "--drive 1|4|16" "--sites 1|2" "--for carry|sum" "-> dly_trim_1_2_4_nb" "-> pulsegen_sum" "-> ctrl_drv_1," "-> fill_1," \
    "-> CELL_pN" "-> CELL_maxN" "-> CELL_rN" "8..16" "rising and the falling"
help_has help_array "$("$tool" array --help 2>&1)" --bits --slice --timing --leaves "default build/mag" -o "NAME.mag" enable cmmf tdc
help_has help_compare "$("$tool" compare --help 2>&1)" "27 CPU-minutes" "make array-add16" "CPU-hours" "4 GB" "-jN" "reports/bench.md"

# `make install PREFIX=...`: a symlink to this tool; through it, compare still finds the repository
make -s -C "$repo" install PREFIX="$tmp/prefix" > "$tmp/install.log" 2>&1; rc=$?
link=$(readlink "$tmp/prefix/bin/ixslice")
cmp_err=$(env -C / "$tmp/prefix/bin/ixslice" compare nosuch 2>&1)
if [ $rc -eq 0 ] && [ "$link" = "$(realpath "$repo/build/tool/ixslice")" ] \
    && [ "$cmp_err" = "ixslice: no design nosuch (tests/cases/nosuch/config.mk)" ]; then
    result install_symlink ""
else
    result install_symlink "make install rc=$rc ($(tail -1 "$tmp/install.log")), link '$link', compare from / said '$cmp_err'"
fi
