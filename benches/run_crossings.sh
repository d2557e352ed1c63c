#!/bin/sh
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# Rows with mismatch samples get two draws (--samples 2, the fewest that signoff takes), since
# --samples 0 would leave them out.
# Prints one line per bench and crossing with every figure that the bench printed.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
config=signoff/sram16x16.toml
work=build/crossings
jobs=${CROSSING_JOBS:-4}
mkdir -p "$work"

# name, corner and conditions; speed follows the mode that the supply allows
crossings="
slow_cold_fast_low:ss:temp=0,vdd=1.08,speed=1
slow_cold_slow_low:ss:temp=0,vdd=0.9,speed=0
slow_cold_0v8:ss:temp=0,vdd=0.8,speed=0
fast_hot_0v9:ff:temp=85,vdd=0.9,speed=0
fast_hot_0v8:ff:temp=85,vdd=0.8,speed=0
vdd_under_vddl:tt:vdd=0.9,vddl=1.32,speed=0
vdd_over_vddl:tt:vdd=1.32,vddl=1.08,speed=1
"

status=0
running=0
for bench in cell sa_offset leak decode read; do
    for entry in $crossings; do
        name=${entry%%:*}
        rest=${entry#*:}
        corner=${rest%%:*}
        conditions=${rest#*:}
        at=""
        for pair in $(echo "$conditions" | tr ',' ' '); do
            # speed and vddl only go to the decks that use them
            case ${pair%%=*} in
                speed|vddl) grep -q "${pair%%=*}" "benches/$bench.sp" || continue ;;
            esac
            at="$at --at $pair"
        done
        out=$work/$bench.$name
        # shellcheck disable=SC2086
        signoff sim $config $bench --corner "$corner" --samples 2 -j 1 $at --out "$out" > "$out.log" 2>&1 &
        running=$((running + 1))
        # POSIX sh has no 'wait -n', so the crossings go in batches of $jobs
        if [ "$running" -ge "$jobs" ]; then wait; running=0; fi
    done
done
wait

for bench in cell sa_offset leak decode read; do
    for entry in $crossings; do
        name=${entry%%:*}
        figures=$(cat "$work/$bench.$name"/spec/*/*/run.log "$work/$bench.$name"/spec/*/*/post.log 2>/dev/null \
            | grep -E '^[a-z_]+ = ' | tr '\n' ' ')
        [ -n "$figures" ] || { figures="no figure (see $work/$bench.$name.log)"; status=1; }
        echo "$bench $name: $figures"
    done
done | tee "$work/summary.txt"

sh benches/checks/run_ls_check.sh | tee -a "$work/summary.txt"
exit $status
