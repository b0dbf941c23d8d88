#!/usr/bin/env bash
# The README's example commands, taken from its ``` code blocks and run as typed (bash -c LINE) in a
# scratch folder that holds a copy of the leaf library as build/mag, with the tool under test first
# on PATH as `ixslice`.
#   tests/readme.sh TOOL MAGDIR RESULTDIR [README]      (README default: README.md beside tests/)
# Which lines run (the rule; a code-block line that none of these covers FAILs coverage):
#   skipped  the command word is `make` (minutes to hours, or it installs packages), the command
#            is `ixslice compare` (ORFS and ngspice: CPU-hours), or the line is marked `# long:`
#   run      every other line whose command word is `ixslice`; a line right under it of the form
#            `# ixslice: MESSAGE` is its expected error: exit non-zero, exactly that one line on
#            stderr, nothing on stdout, no -o file. Otherwise: exit 0, and for `leaf` the -o file
#            (or ./CELL.mag) is a .mag of the cell the tool names; for `array` the -o file's `use`
#            lines give paths relative to its folder that hold the leaves
#   comment  lines starting with `#`, and blank lines
# Also: the README refers to no note that is not a file of the repository.
# Results: RESULTDIR/readme__<name>.txt, "PASS readme <name>" or "FAIL readme <name>: reason".
set -u
tool=$(realpath "$1") magdir=$(realpath "$2") res=$3
repo=$(cd "$(dirname "$0")/.." && pwd)
readme=$(realpath "${4:-$repo/README.md}")
mkdir -p "$res"
rm -f "$res"/readme__*.txt
echo "FAIL readme coverage: tests/readme.sh did not finish" > "$res/readme__coverage.txt"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/bin" "$tmp/work/build"
ln -s "$tool" "$tmp/bin/ixslice"
cp -r "$magdir" "$tmp/work/build/mag"

result() {  # name, "" for PASS or the reason of a FAIL
    local line="PASS readme $1"
    [ -z "$2" ] || line="FAIL readme $1: $2"
    echo "$line" | tee "$res/readme__$1.txt"
}

# The code-block lines: number, text, and the expected error from the line under it (if any).
nums=() lines=() errs=()
inblock=0 n=0
while IFS= read -r line || [ -n "$line" ]; do
    n=$((n + 1))
    if [[ $line =~ ^\`\`\` ]]; then inblock=$((1 - inblock)); continue; fi
    [ $inblock -eq 1 ] || continue
    if [[ $line =~ ^\#\ (ixslice:\ .*)$ ]] && [ ${#lines[@]} -gt 0 ] && [ "${nums[-1]}" -eq $((n - 1)) ]; then
        errs[-1]=${BASH_REMATCH[1]}
        continue
    fi
    [[ $line =~ ^[[:space:]]*(#|$) ]] && continue
    nums+=("$n") lines+=("$line") errs+=("")
done < "$readme"

out_of() {  # the -o argument of a command line, or ""
    local words prev=""
    read -ra words <<<"${1%%#*}"
    for w in "${words[@]}"; do [ "$prev" = -o ] && { echo "$w"; return; }; prev=$w; done
}

run=0 skipped=0 unclassified=()
for i in "${!lines[@]}"; do
    line=${lines[$i]} ln=${nums[$i]} want=${errs[$i]}
    read -ra w <<<"$line"
    if [ "${w[0]}" = make ] || [ "${w[0]} ${w[1]:-}" = "ixslice compare" ] || [[ $line =~ \#\ long: ]]; then
        skipped=$((skipped + 1)); continue
    fi
    if [ "${w[0]}" != ixslice ]; then unclassified+=("line $ln: $line"); continue; fi
    run=$((run + 1))
    o=$(out_of "$line")
    stem=$(basename -- "${o:-${w[2]:-x}}" .mag)
    name=L${ln}_${w[1]#--}${w[2]:+_$stem}
    [ -n "$want" ] && name+=_bad
    name=${name//[^A-Za-z0-9_]/}
    (cd "$tmp/work" && PATH="$tmp/bin:$PATH" bash -c "$line" > "$tmp/stdout" 2> "$tmp/stderr"); rc=$?
    so=$(cat "$tmp/stdout") se=$(cat "$tmp/stderr")
    if [ -n "$want" ]; then
        if [ $rc -eq 0 ] || [ "$se" != "$want" ] || [ -n "$so" ] || { [ -n "$o" ] && [ -e "$tmp/work/$o" ]; }; then
            result "$name" "'$line' gave rc=$rc, stderr '$se', stdout '${so:0:80}'$([ -n "$o" ] && [ -e "$tmp/work/$o" ] && echo ", wrote $o"); the README says '$want'"
        else
            result "$name" ""
        fi
        continue
    fi
    if [ $rc -ne 0 ]; then result "$name" "'$line' gave rc=$rc: $(head -1 <<<"$se")"; continue; fi
    case ${w[1]} in
    leaf)
        if [[ ${w[2]:-} == -* ]]; then  # --help
            if [ -n "$so" ]; then result "$name" ""; else result "$name" "'$line' printed nothing"; fi
            continue
        fi
        cell=${so%%:*} mag=$tmp/work/${o:-$cell.mag}
        if [ "$(basename -- "$mag" .mag)" != "$cell" ]; then
            result "$name" "the tool named the cell '$cell', the file is ${o:-?}"
        elif [ ! -s "$mag" ] || [ "$(head -1 "$mag")" != magic ] || [ "$(tail -1 "$mag")" != "<< end >>" ]; then
            result "$name" "no whole .mag at ${o:-$cell.mag}"
        else
            result "$name" ""
        fi ;;
    array)
        mag=$tmp/work/$o
        bad=$([ -s "$mag" ] && awk -v dir="$(dirname "$mag")" '$1 == "use" {
                if ($4 ~ /^\//) print $2 " at absolute " $4
                else if (system("test -s \"" dir "/" $4 "/" $2 ".mag\"") != 0) print $2 " not in " $4 }' "$mag" | sort -u | head -3 | paste -sd';')
        if [ ! -s "$mag" ]; then result "$name" "no ${o:-output} written"
        elif ! grep -q '^use ' "$mag"; then result "$name" "$o has no use lines"
        elif [ -n "$bad" ]; then result "$name" "$o: $bad"
        else result "$name" ""; fi ;;
    *)
        if [ -n "$so" ]; then result "$name" ""; else result "$name" "'$line' printed nothing"; fi ;;
    esac
done

# A reference to a note must name a file of the repository (no "see the session note").
notes=$(grep -n -i -E '\bnotes?\b' "$readme" | while IFS= read -r hit; do
    files=$(grep -o -E '[A-Za-z0-9_./-]*notes?[A-Za-z0-9_./-]*\.(md|txt)' <<<"${hit#*:}")
    ok=0
    for f in $files; do [ -f "$repo/$f" ] && ok=1; done
    [ $ok -eq 1 ] || echo "line ${hit%%:*}: ${hit#*:}"
done)
if [ -z "$notes" ]; then result notes ""
else result notes "refers to a note that is not a file here: $(head -2 <<<"$notes" | cut -c1-120 | paste -sd';')"; fi

if [ ${#unclassified[@]} -eq 0 ] && [ $run -gt 0 ]; then
    echo "PASS readme coverage ($run lines run, $skipped skipped by the rule)" | tee "$res/readme__coverage.txt"
else
    result coverage "$run run, $skipped skipped, ${#unclassified[@]} neither: $(printf '%s; ' "${unclassified[@]}")"
fi
