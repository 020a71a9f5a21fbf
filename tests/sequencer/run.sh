#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$work"
status=0

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "$tool not found"; exit 1; }
done

run_test() {
    local name=$1 figure=$2 log="$work/$1.log"
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/tests/sequencer/$name.sv" "$root/rtl/sequencer.sv" \
        > "$work/$name.build.log" 2>&1; then
        cat "$work/$name.build.log"
        echo "$name: compile failed"
        status=1
        return
    fi

    vvp -n "$work/$name.vvp" > "$log" 2>&1
    local code=$?
    # the closing $fatal of a failed test stays in the log, because its count says the same
    grep -v -e "^$figure = " -e '\$finish called' -e '^FATAL: ' -e '^ *Time: .* Scope: ' "$log"
    local line
    line=$(grep -E "^$figure = [0-9]+$" "$log" | tail -1)
    if [ -z "$line" ]; then
        echo "$name: no $figure line (vvp exit $code)"
        status=1
        return
    fi
    echo "$line"

    # a test that finds faults exits non-zero and its count carries the verdict,
    # so only an exit that its count does not explain fails the run here
    local count=${line##* }
    if [ "$code" -ne 0 ] && [ "$count" -eq 0 ]; then
        echo "$name: vvp exited with $code"
        status=1
    elif [ "$code" -eq 0 ] && [ "$count" -ne 0 ]; then
        echo "$name: vvp exited with 0 after $count failed checks"
        status=1
    fi
}

run_test sequencer_tb failures
run_test reset_tb unknown_outputs
exit $status
