#!/usr/bin/env bash
# Cost per decision: rerun a sign-off decision deck on one core
set -euo pipefail
cd "$(dirname "$0")/../.."

run=${1:-build/signoff/flash_comparator}
deck=$run/spec/decision/tt_tap_0
# 13 search runs and 2 timed runs, two clock edges each
decisions=30

for file in "$deck/run.sp" "$deck/cells.spice" "$run/spice/.spiceinit"; do
    [ -f "$file" ] || { echo "cost: $file is missing; run signoff first" >&2; exit 1; }
done
[ "$(grep -c -E '^ *(repeat 13|tran 10p 23.75n |tran 10p 28.125n )' benches/flash_comparator/decision.sp)" = 4 ] \
    || { echo "cost: decision.sp no longer makes 30 decisions; update the count here" >&2; exit 1; }

# copy the deck so the sign-off results stay as they are
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cp "$deck/run.sp" "$deck/cells.spice" "$run/spice/.spiceinit" "$scratch/"

# time ngspice in CPU seconds, one thread
cd "$scratch"
start=$(date +%s.%N)
/usr/bin/time -f '%U %S' -o cpu.txt ngspice -b run.sp > run.log 2>&1 \
    || { echo "cost: ngspice failed, see its log:" >&2; tail -n 20 run.log >&2; exit 1; }
wall=$(echo "$(date +%s.%N) - $start" | bc)
grep -q '^tdec_ns = ' run.log || { echo "cost: the deck printed no tdec_ns" >&2; exit 1; }

read -r user system < cpu.txt
echo "netlist: $(head -n 1 cells.spice | cut -c1-60)"
echo "cpu_s = $(echo "$user + $system" | bc)"
echo "wall_s = $wall"
echo "cpu_s_per_decision = $(echo "scale=3; ($user + $system) / $decisions" | bc)"
