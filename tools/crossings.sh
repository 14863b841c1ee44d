#!/usr/bin/env bash
# Crossings run
set -u
cd "$(dirname "$0")/.."

benches="preamp lpf bias dda comparator function"
corners="ss_hot ff_low_hot ff_high_cold ss_high_cold ss_best_passives ff_worst_passives"
jobs=${JOBS:-4}
out=build/crossings
rm -rf "$out"
mkdir -p "$out"

# run every bench at every crossing, a few at a time
for corner in $corners; do
    for bench in $benches; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -n 2 sh -c '
    echo "crossings: $0 at $1" >&2
    signoff sim benches/crossings.toml "$0" --corner "$1" --out "'"$out"'/$0.$1" > "'"$out"'/$0.$1.log" 2>&1
    echo "$?" > "'"$out"'/$0.$1.status"
'

# gather each run's figures and verdict
summary=$out/summary.txt
: > "$summary"
failed=0
for corner in $corners; do
    for bench in $benches; do
        log=$out/$bench.$corner.log
        status=$(cat "$out/$bench.$corner.status" 2>/dev/null || echo missing)
        [ "$status" = 0 ] || failed=$((failed + 1))
        {
            echo "## $bench at $corner (exit $status)"
            grep -E "^$bench $corner|^row " "$log" || echo "no figures; see $log"
            echo
        } >> "$summary"
    done
done
cat "$summary"
echo "crossings: $failed of $(( $(echo $benches | wc -w) * $(echo $corners | wc -w) )) runs exited non-zero"
