#!/usr/bin/env bash
# Prints the CPU time of each bench and corner of the last sign-off runs, summed over mismatch
# samples. Every ngspice run is one thread, so a run's wall time is its CPU time: from the birth of
# its run.log to its last write. Usage: doc/runtimes.sh [build/signoff/NAME ...]
set -euo pipefail
cd "$(dirname "$0")/.."
folders=("$@")
[ ${#folders[@]} -gt 0 ] || folders=(build/signoff/*)
for folder in "${folders[@]}"; do
    for log in "$folder"/spec/*/*/run.log; do
        [ -f "$log" ] || continue
        born=$(stat -c %W "$log")
        [ "$born" -gt 0 ] || { echo "runtimes: the file system keeps no birth time for $log" >&2; exit 1; }
        run=${log%/run.log}
        corner=${run##*/}
        bench=${run%/*}
        bench=${bench##*/}
        echo "$(basename "$folder") $bench ${corner%%_sample_*} $(( $(stat -c %Y "$log") - born ))"
    done
done | awk '
    { key = $1 " " $2 " " $3; seconds[key] += $4; runs[key] += 1; total[$1] += $4 }
    END {
        if (length(seconds) == 0) exit 1
        for (key in seconds) printf "%-32s %4d runs %7.1f CPU-min\n", key, runs[key], seconds[key] / 60 | "sort"
        close("sort")
        for (config in total) printf "%-32s %17.1f CPU-min in all\n", config, total[config] / 60
    }' || { echo "runtimes: no run logs under ${folders[*]}" >&2; exit 1; }
