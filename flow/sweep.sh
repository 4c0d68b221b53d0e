#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# sweep.sh  cuna_seq through the stock flow at shorter clock periods
# ------------------------------------------------------------------------------
#
# Runs flow/run.sh once for each period, each in its own work folder
# build/flow/sweep/pPERIOD, one after the other. Prints a row for each run
# and then the shortest period that closes: no routing or antenna violation
# and no negative setup or hold slack at either corner. The table is kept in
# build/flow/sweep/summary.txt. Exits non-zero when no period closes.

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
(( $# )) || { echo "sweep.sh: give one or more periods in ns" >&2; exit 2; }
sweep=$root/build/flow/sweep
mkdir -p "$sweep"
summary=$sweep/summary.txt

rows=()
best=
for period in "$@"; do
    work=$sweep/p$period
    if out=$("$root/flow/run.sh" "$period" "$work" 2>"$sweep/p$period.err"); then
        violations=$(sed -n 's/^violations = //p' <<<"$out")
        setup=$(sed -n 's/^setup_slack_ns = //p' <<<"$out")
        hold=$(sed -n 's/^hold_slack_ns = //p' <<<"$out")
        if awk -v v="$violations" -v s="$setup" -v h="$hold" \
               'BEGIN { exit !(v == 0 && s >= 0 && h >= 0) }'; then
            verdict=closes
            if [[ -z $best ]] || awk -v p="$period" -v b="$best" 'BEGIN { exit !(p < b) }'; then
                best=$period
            fi
        else
            verdict=misses
        fi
    else
        violations=- setup=- hold=- verdict="flow failed ($(tail -1 "$sweep/p$period.err"))"
    fi
    rows+=("$(printf '%-10s %-10s %-14s %-14s %s' "$period" "$violations" "$setup" "$hold" "$verdict")")
done

{
    printf '%-10s %-10s %-14s %-14s %s\n' period_ns violations setup_slack_ns hold_slack_ns verdict
    printf '%s\n' "${rows[@]}"
    echo "shortest_closing_period_ns = ${best:-none}"
} | tee "$summary"
[[ -n $best ]]
