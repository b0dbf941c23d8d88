#!/usr/bin/env bash
# Benchmark: solver width and time per leaf and pitch, and the last `make check` wall time.
# Usage: scripts/bench.sh TOOL OUT.md
set -euo pipefail
tool=$1 out=$2
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
{
    echo "# Benchmark"
    echo
    echo "Machine: $(nproc) cores, $(uname -m); $(date -u +%Y-%m-%d). Wall time of each \`ixslice leaf\` run (solve + write)."
    echo
    echo "| leaf | pitch (tracks) | width (um) | sites | gate columns | solve (s) | width minimal |"
    echo "|---|---|---|---|---|---|---|"
    while read -r cell args; do
        for pitch in 8 10; do
            name=$cell; [ "$pitch" = 8 ] || name=${cell}_p$pitch  # another pitch, another cell name
            line=$("$tool" leaf $args --pitch $pitch -o "$tmp/$name.mag" | sed -n 1p)  # the rest: wiring lines
            w=$(sed -E 's/^[^:]*: ([0-9.]+) x.*/\1/' <<<"$line")
            sites=$(sed -E 's/.*\(([0-9]+) sites\).*/\1/' <<<"$line")
            cols=$(grep -oE '[0-9]+ gate columns' <<<"$line" | cut -d' ' -f1 || true)
            t=$(grep -oE 'solved in [0-9.]+' <<<"$line" | cut -d' ' -f3 || true)
            proven=$(grep -q 'proven minimal' <<<"$line" && echo yes || { [ -n "$t" ] && echo "best in budget" || echo "-"; })
            echo "| $cell | $pitch | $w | $sites | ${cols:--} | ${t:--} | $proven |"
        done
    done < <(grep -v '^#' cells/leaves.txt | grep .)
    echo
    if [ -f build/log/check_time.txt ]; then
        echo "Last \`make check\`: $(cat build/log/check_time.txt)"
    else
        echo "No \`make check\` time recorded yet (build/log/check_time.txt)."
    fi
} > "$out"
echo "wrote $out"
