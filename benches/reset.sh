#!/usr/bin/env bash
# Runs from the project's root. Exits non-zero unless both figures are read from a complete log.
# Arguments, if any, replace the logic's source files (the bench's own tests use stand-ins).
set -uo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"
log=$work/reset.log
rm -f "$log" "$work/reset.vvp"

if [ -n "${SIGNOFF_NETLIST:-}" ] && [ -r "$SIGNOFF_NETLIST" ]; then
    echo "netlist read: $(wc -l < "$SIGNOFF_NETLIST") lines (the logic has no analog cells)"
fi

if [ $# -gt 0 ]; then
    sources=("$@")
else
    sources=("$root"/rtl/ulldq_*.sv)
fi

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" -s reset_tb \
        "$root"/tests/logic/reset_tb.sv "${sources[@]}"; then
    echo "reset: compilation failed" >&2
    exit 1
fi

if ! vvp -n "$work/reset.vvp" > "$log" 2>&1; then
    echo "reset: simulation failed, see $log" >&2
    exit 1
fi

words=$(sed -n 's/^words_after_release = \([0-9][0-9]*\)$/\1/p' "$log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(printf '%s\n' "$words" | grep -c .)" != 1 ] || [ "$(printf '%s\n' "$unknown" | grep -c .)" != 1 ]; then
    echo "reset: no complete result in $log" >&2
    exit 1
fi
if [ "$words" -lt 200 ]; then
    echo "reset: only $words word clocks after release" >&2
    exit 1
fi

grep '^unknown bit' "$log" || true
echo "words_after_release = $words"
echo "unknown_outputs = $unknown"

# Redirected rather than piped, so that times runs in this shell and counts its children
times > "$work/times.txt"
awk '{ for (i = 1; i <= NF; i++) { gsub(",", ".", $i); split($i, part, "m"); total += part[1] * 60 + part[2] } }
     END { if (NR != 2) exit 1; printf "cpu_s = %.2f\n", total }' "$work/times.txt" || {
    echo "reset: no CPU times" >&2
    exit 1
}
