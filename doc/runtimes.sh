#!/usr/bin/env bash
# Prints the CPU time of each bench and corner of the last sign-off runs, summed over mismatch
# samples. Every ngspice run is one thread and runs from the birth of its run.log (a command
# bench's command.log) to its last write. While more runs are up than the machine has cores, the
# kernel shares the cores among them, so each run's CPU time is taken as its share of the cores
# over its life: the integral of min(1, cores / runs up) over the time it was up, counting the
# runs of every folder given.
# Usage: doc/runtimes.sh [build/signoff/NAME ...]
set -euo pipefail
cd "$(dirname "$0")/.."
folders=("$@")
[ ${#folders[@]} -gt 0 ] || folders=(build/signoff/*)
cores=$(nproc)
for folder in "${folders[@]}"; do
    # A command bench (model, hold, the controller's) logs to command.log over its whole life
    for log in "$folder"/spec/*/*/run.log "$folder"/spec/*/*/command.log; do
        [ -f "$log" ] || continue
        born=$(stat -c %W "$log")
        [ "$born" -gt 0 ] || { echo "runtimes: the file system keeps no birth time for $log" >&2; exit 1; }
        run=${log%/*}
        corner=${run##*/}
        bench=${run%/*}
        bench=${bench##*/}
        echo "$(basename "$folder") $bench ${corner%%_sample_*} $born $(stat -c %Y "$log")"
    done
done | awk -v cores="$cores" '
    # Each run is an interval; between two successive starts or ends, the number of runs up is
    # constant, and each of them gets min(1, cores / up) of a core.
    {
        key[NR] = $1 " " $2 " " $3; config[NR] = $1; from[NR] = $4; to[NR] = $5
        times[$4] = 1; times[$5] = 1
    }
    END {
        if (NR == 0) exit 1
        n = 0
        for (t in times) edge[++n] = t + 0
        # insertion sort: a few thousand edges at most
        for (i = 2; i <= n; i++) {
            v = edge[i]
            for (j = i - 1; j >= 1 && edge[j] > v; j--) edge[j + 1] = edge[j]
            edge[j + 1] = v
        }
        for (i = 1; i < n; i++) {
            up = 0
            for (r = 1; r <= NR; r++) if (from[r] <= edge[i] && to[r] >= edge[i + 1] && to[r] > from[r]) up++
            share[i] = up > cores ? cores / up : 1
        }
        for (r = 1; r <= NR; r++) {
            cpu = 0
            for (i = 1; i < n; i++)
                if (from[r] <= edge[i] && to[r] >= edge[i + 1]) cpu += (edge[i + 1] - edge[i]) * share[i]
            seconds[key[r]] += cpu; runs[key[r]] += 1; total[config[r]] += cpu
            wall[key[r]] += to[r] - from[r]
        }
        for (k in seconds)
            printf "%-32s %4d runs %7.1f CPU-min (%.1f min up)\n", k, runs[k], seconds[k] / 60, wall[k] / 60 | "sort"
        close("sort")
        for (c in total) printf "%-32s %17.1f CPU-min in all, on %d cores\n", c, total[c] / 60, cores
    }' || { echo "runtimes: no run logs under ${folders[*]}" >&2; exit 1; }
