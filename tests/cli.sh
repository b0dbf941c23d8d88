#!/usr/bin/env bash
# Bad input to `ixslice leaf`, `array` and `compare`: a one-line error, non-zero exit, nothing written.
# Usage: tests/cli.sh TOOL RESULTDIR
set -u
tool=$(realpath "$1") res=$2
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$res"

expect_error() {  # name, expected message fragment, command...
    local name=$1 frag=$2; shift 2
    local err rc line
    err=$("$@" 2>&1 >/dev/null); rc=$?
    if [ $rc -ne 0 ] && [ "$(printf '%s\n' "$err" | wc -l)" -eq 1 ] && [[ $err == *"$frag"* ]] && [ -z "$(ls -A "$tmp/out")" ]; then
        line="PASS cli $name"
    else
        line="FAIL cli $name: rc=$rc, said '$err', wrote '$(ls -A "$tmp/out")'"
    fi
    echo "$line" | tee "$res/cli__$name.txt"
    rm -rf "$tmp/out"; mkdir -p "$tmp/out"
}
mkdir -p "$tmp/out" "$tmp/ro"; chmod 555 "$tmp/ro"

expect_error unknown_leaf "unknown leaf" "$tool" leaf nosuchcell -o "$tmp/out/nosuchcell.mag"
expect_error fractional_pitch "not a whole number" "$tool" leaf cmmf_carry --pitch 8.5 -o "$tmp/out/cmmf_carry.mag"
expect_error small_pitch "below the 8-track" "$tool" leaf cmmf_carry --pitch 6 -o "$tmp/out/cmmf_carry.mag"
expect_error wrong_name "must be named" "$tool" leaf tap -o "$tmp/out/other.mag"
expect_error bad_option "takes no option" "$tool" leaf tap --drive 4 -o "$tmp/out/tap.mag"
expect_error bad_drive "--drive must be" "$tool" leaf ctrl_drv --drive 3 -o "$tmp/out/ctrl_drv_3.mag"
expect_error bad_pulse_use "--for must be carry or sum" "$tool" leaf pulsegen --for data -o "$tmp/out/pulsegen.mag"
expect_error unsat "cmmf_carry at pitch 8: unsatisfiable" "$tool" leaf cmmf_carry --max-sites 6 -o "$tmp/out/cmmf_carry.mag"
expect_error budget "no placement within the solver budget (raise --rlimit)" "$tool" leaf cmmf_carry --rlimit 1 -o "$tmp/out/cmmf_carry.mag"
expect_error timeout_gone "solver limits are counts" "$tool" leaf cmmf_carry --timeout 600 -o "$tmp/out/cmmf_carry.mag"
expect_error bad_rlimit "--rlimit takes a whole number" "$tool" leaf cmmf_carry --rlimit 0 -o "$tmp/out/cmmf_carry.mag"
expect_error unknown_rule "no rule named" "$tool" leaf tap --drop-rule nosuch.1 -o "$tmp/out/tap.mag"
expect_error no_pdk "PDK_ROOT" env -u PDK_ROOT "$tool" leaf tap -o "$tmp/out/tap.mag"
# a wrong kit: the made-up name nokit, as the kit variable and as a PDK_ROOT without sky130A
expect_error nokit_name "unknown kit PDK=nokit" env PDK=nokit "$tool" leaf tap -o "$tmp/out/tap.mag"
mkdir -p "$tmp/nokit"
expect_error nokit_root "no sky130A under PDK_ROOT" env PDK_ROOT="$tmp/nokit" "$tool" leaf tap -o "$tmp/out/tap.mag"
expect_error compare_nokit "unknown kit PDK=nokit" env PDK=nokit "$tool" compare add16
if [ "$(id -u)" -eq 0 ]; then  # root writes anywhere: use a path under a file instead
    touch "$tmp/file"
    expect_error unwritable "cannot write" "$tool" leaf tap -o "$tmp/file/tap.mag"
else
    expect_error unwritable "cannot write" "$tool" leaf tap -o "$tmp/ro/tap.mag"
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
mkdir -p "$tmp/part_tdc"; cp "$leaves"/{tap,fill_1,fill_2,ctrl_drv_4,dly_trim_1_2_4}.mag "$tmp/part_tdc/"  # no tdc_latch
expect_error array_tdc_missing_leaf "leaf tdc_latch.mag not found" env -C "$tmp" "$tool" array tdc --bits 8 --slice tdc --timing dly_trim --leaves "$tmp/part_tdc" -o "$tmp/out/tdc.mag"
if [ "$(id -u)" -eq 0 ]; then
    expect_error array_unwritable "cannot write" "$tool" array col --bits 4 --slice enable --leaves "$leaves" -o "$tmp/file/col.mag"
else
    expect_error array_unwritable "cannot write" "$tool" array col --bits 4 --slice enable --leaves "$leaves" -o "$tmp/ro/col.mag"
fi

# `ixslice compare`: bad input stops before any flow runs
expect_error compare_unknown_design "no design nosuch" "$tool" compare nosuch
expect_error compare_bad_corner "unknown corner 'ff'" "$tool" compare add16 --corners tt,ff
expect_error compare_no_flow "FLOW_HOME is not set" env -u FLOW_HOME "$tool" compare add16
expect_error compare_bad_flow "no ORFS flow" env FLOW_HOME="$tmp/ro" "$tool" compare add16
