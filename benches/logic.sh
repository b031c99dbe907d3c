#!/usr/bin/env bash
# Logic bench: closed-loop cocotb testbench and Icarus reset test

set -u
cd "$(dirname "$0")/.."

build=build/logic
mkdir -p "$build"

fail() {
    echo "logic: $*" >&2
    exit 2
}

# Check the tools
for tool in python3 iverilog vvp yosys; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# Run the cocotb testbench
echo "logic: running the cocotb testbench"
python3 tests/logic/run_logic.py --build "$build/cocotb" 2>&1 | tee "$build/cocotb.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ] && [ "$status" -ne 1 ]; then
    fail "cocotb testbench did not run (exit $status)"
fi
summary=$(grep -E '^run_logic: [0-9]+ cases, [0-9]+ failed$' "$build/cocotb.log" | tail -n 1)
[ -n "$summary" ] || fail "no case count in $build/cocotb.log"
failures=$(echo "$summary" | sed -E 's/^run_logic: [0-9]+ cases, ([0-9]+) failed$/\1/')

# Run the reset test
echo "logic: running the reset test"
iverilog -g2012 -o "$build/reset_test.vvp" rtl/hibskew_logic.sv tests/logic/reset_test.sv \
    || fail "reset test does not compile"
vvp -n "$build/reset_test.vvp" 2>&1 | tee "$build/reset_test.log"
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "reset test crashed (exit $status)"
count='^reset_test: ([0-9]+) unknown output bits in [1-9][0-9]* checks of 72 bits$'
unknowns=$(grep -E "$count" "$build/reset_test.log" | sed -E "s/$count/\1/")
[ -n "$unknowns" ] || fail "reset test did not finish (no count in $build/reset_test.log)"
count='^reset_test: ([0-9]+) line_clear failures$'
clear_failures=$(grep -E "$count" "$build/reset_test.log" | sed -E "s/$count/\1/")
[ -n "$clear_failures" ] || fail "reset test did not finish (no line_clear count in $build/reset_test.log)"

# Run the RTL and its kit-cell netlist in lockstep
echo "logic: comparing the RTL with its gate netlist"
python3 -m hibskew.netlistmatch --build "$build/netlist" 2>&1 | tee "$build/netlist.log"
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "netlist comparison did not run (exit $status)"
count='^netlist: ([0-9]+) mismatching updates, [1-9][0-9]* of [0-9]+ runs locked in the netlist$'
netlist_mismatches=$(grep -E "$count" "$build/netlist.log" | sed -E "s/$count/\1/")
[ -n "$netlist_mismatches" ] || fail "netlist comparison gave no count (see $build/netlist.log)"

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
echo "line_clear_failures = $clear_failures"
echo "netlist_mismatches = $netlist_mismatches"
