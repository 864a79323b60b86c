#!/usr/bin/env bash
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
netlist=${1:-$here/envat_routed.v}
results=${2:-build/flow/routed}
views=${ROUTED_VIEWS:-build}
liberty=${ROUTED_LIBERTY:-lib/envat__tt_025C_1v80.lib}
design=envat_routed

fail() {
    echo "flow: $*"
    exit 1
}

finished() {
    local log=$1 tool=$2 status=$3
    if [ "$status" -eq 0 ] && [ "$(grep "^$tool: " "$log" | tail -n 1)" = "$tool: done" ]; then
        return 0
    fi
    grep -E '^\[ERROR|^Error|Signal [0-9]+ received' "$log"

    # a crash or an exit without the sentinel leaves only the step that began
    if ! grep -q "^$tool: .* failed: " "$log"; then
        local last
        last=$(sed -n "s/^$tool: \([a-z_]*\)$/\1/p" "$log" | tail -n 1)
        echo "$tool: ${last:-start} did not finish (exit $status), see $log"
    fi
    return 1
}

for tool in openroad "${PYTHON_EXE:-}"; do
    [ -n "$tool" ] && command -v "$tool" > /dev/null || fail "missing tool ${tool:-PYTHON_EXE}"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -r "$netlist" ] || fail "missing input $netlist"

mkdir -p "$results"
rm -f "$results/$design".{odb,def,gds,md,spef,sta.md} "$results"/{flow,merge,sta}.log "$results/drt.rpt"
start=$(date +%s)

ROUTED_NETLIST=$netlist ROUTED_RESULTS=$results ROUTED_VIEWS=$views \
    openroad -no_init -no_splash -exit -threads 2 "$here/flow.tcl" > "$results/flow.log" 2>&1
status=$?
grep '^flow: ' "$results/flow.log" | grep -v ' took '
finished "$results/flow.log" flow $status || exit 1

"$PYTHON_EXE" "$here/merge.py" "$results/$design.def" "$results/$design.gds" --views "$views" > "$results/merge.log" 2>&1
status=$?
cat "$results/merge.log"
finished "$results/merge.log" merge $status || exit 1

# static timing of one bus bit through two repeaters, on the committed Liberty and the routed parasitics
ROUTED_RESULTS=$results ROUTED_LIBERTY=$liberty \
    openroad -no_init -no_splash -exit -threads 2 "$here/sta.tcl" > "$results/sta.log" 2>&1
status=$?
grep '^sta: ' "$results/sta.log" | grep -v -E '^sta: [a-z_]+$'
finished "$results/sta.log" sta $status || exit 1

seconds=$(( $(date +%s) - start ))
printf '\n| flow run time | %d s |\n' "$seconds" >> "$results/$design.md"
echo "flow: $design placed, routed and merged in $seconds s"
