#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
log=$work/flow.log

for tool in make yosys openroad iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "$tool not found"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the flow"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }

# every run starts clean, because the flow's make would reuse an older netlist
rm -rf "$work"
mkdir -p "$work"

flow_vars=(
    DESIGN_CONFIG="$root/flow/config.mk"
    WORK_HOME="$work"
    NUM_CORES=2
)

start=$(date +%s)
if ! make -C "$FLOW_HOME" "${flow_vars[@]}" finish > "$log" 2>&1; then
    tail -30 "$log"
    echo "flow failed, see $log"
    exit 1
fi
elapsed=$(( $(date +%s) - start ))

results=$work/results/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$logs/5_2_route.log"; do
    [ -s "$file" ] || { echo "flow left no $file"; exit 1; }
done

# the routed netlist against the RTL's own tests, with the kit's functional cell models
cell_models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for test in sequencer_tb:failures reset_tb:unknown_outputs; do
    name=${test%%:*}
    figure=${test##*:}
    if ! iverilog -g2012 -DFUNCTIONAL -o "$work/$name.vvp" "$root/tests/sequencer/$name.sv" "$results/6_final.v" \
        "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" > "$work/$name.build.log" 2>&1; then
        tail -5 "$work/$name.build.log"
        echo "routed netlist: $name does not compile"
        exit 1
    fi
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
    count=$(grep -E "^$figure = [0-9]+$" "$work/$name.log" | tail -1 | awk '{ print $3 }')
    if [ "$count" != "0" ]; then
        echo "routed netlist: $name gives ${count:-no count of} $figure, see $work/$name.log"
        exit 1
    fi
    echo "routed netlist: $name gives 0 $figure"
done

# timing of the routed design at each corner
library() {
    make -s -C "$FLOW_HOME" "${flow_vars[@]}" "print-$1" | sed 's/^[A-Z_]*: //'
}
if ! SEQUENCER_SDC="$root/flow/sequencer.sdc" RESULTS_DIR="$results" \
    SLOW_LIB_FILES="$(library SLOW_LIB_FILES)" FAST_LIB_FILES="$(library FAST_LIB_FILES)" \
    openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
    tail -20 "$work/report.log"
    echo "timing report failed, see $work/report.log"
    exit 1
fi

corner_lines=$(grep -E '^corner (slow|fast) setup_slack_ns -?[0-9.]+ hold_slack_ns -?[0-9.]+$' "$work/report.log")
if [ "$(echo "$corner_lines" | grep -c .)" -ne 2 ]; then
    echo "no slack for both corners in $work/report.log"
    exit 1
fi
echo "$corner_lines"

# the detailed router's last count, and its report as a cross-check
violations=$(grep -E 'DRT-0199\]\s+Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+\.?$' | tr -d .)
if [ -z "$violations" ]; then
    echo "no violation count in $logs/5_2_route.log"
    exit 1
fi
markers=$(grep -c 'violation type' "$work/reports/sky130hd/sequencer/base/5_route_drc.rpt" 2>/dev/null)
[ "${markers:-0}" -gt "$violations" ] && violations=$markers

area=$(grep -E '^Design area' "$logs/6_report.log" | tail -1)
cells=$(awk '/^Cell type report/ { inside = 1 } inside && /^ +Total/ { print $2; exit }' "$logs/6_report.log")
fill=$(awk '/^Cell type report/ { inside = 1 } inside && /^ +Fill cell/ { print $3; exit }' "$logs/6_report.log")
echo "flow: ${elapsed} s wall time to the final report, $(( $(date +%s) - start )) s with the checks above"
echo "routed: ${cells:-?} instances of which ${fill:-0} fill, ${area:-no area line}"

echo "$corner_lines" | awk '
    { setup = (NR == 1 || $4 < setup) ? $4 : setup; hold = (NR == 1 || $6 < hold) ? $6 : hold }
    END { printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", setup, hold }'
echo "route_violations = $violations"
