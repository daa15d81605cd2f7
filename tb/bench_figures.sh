#!/bin/sh
# prints the named figures of a bench's log; a missing log, or a figure missing, repeated or not a
# number, fails
log=$1
shift
[ -r "$log" ] || { echo "bench_figures: cannot read $log" >&2; exit 1; }
for name in "$@"; do
    lines=$(grep "^$name = " "$log")
    count=$(printf '%s' "$lines" | grep -c '^')
    [ "$count" -eq 1 ] || { echo "bench_figures: $name printed $count times in $log" >&2; exit 1; }
    printf '%s\n' "$lines" | grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?\$" \
        || { echo "bench_figures: $name is not a number in $log: $lines" >&2; exit 1; }
    printf '%s\n' "$lines"
done
