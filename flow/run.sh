#!/usr/bin/env bash
# hibskew logic flow
set -euo pipefail

fail() {
  echo "flow: FAIL: $*" >&2
  exit 1
}

progress() {
  echo "flow: $*" >&2
}

# Check the tools and the kit
[ -f rtl/hibskew_logic.sv ] || fail "run from the project root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is unset"
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
PYTHON=${PYTHON:-python3}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in ss_100C_1v60 ff_n40C_1v95 tt_025C_1v80; do
  [ -f "$liberty/sky130_fd_sc_hd__$corner.lib" ] || fail "no $corner Liberty in $liberty"
done

# Keep abc's temporary files on a short path, where it does not hang
export TMPDIR=/tmp

work=build/flow
results=$work/results/sky130hd/hibskew/base
logs=$work/logs/sky130hd/hibskew/base
reports=$work/reports/sky130hd/hibskew/base

# Start from an empty build folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the final routed database
progress "OpenROAD-flow-scripts, sky130hd, log in $work/make.log"
start=$SECONDS
set +e
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" 2>&1 \
  | tee "$work/make.log" \
  | grep --line-buffered -E '^Running [a-z_]+\.tcl, stage|^\[WARNING RSZ-0062\]|^Error|\*\*\* ' >&2
status=${PIPESTATUS[0]}
set -e
[ "$status" -eq 0 ] || { tail -n 20 "$work/make.log" >&2; fail "flow stopped, make exit $status"; }
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "flow left no $results/$file"
done
progress "flow done in $((SECONDS - start)) s"

# Time each corner alone on the routed database
# The SPEF comes from the flow's own extraction, one RC corner for both.
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  progress "OpenSTA at the $name corner (${corner#*:}), 5 % derate"
  FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib FLOW_ODB=$results/6_final.odb \
    FLOW_SDC=flow/constraints.sdc FLOW_SPEF=$results/6_final.spef \
    openroad -no_init -no_splash -exit flow/timing.tcl > "$reports/hibskew_$name.txt" 2>&1 \
    || fail "timing at the $name corner, see $reports/hibskew_$name.txt"
done

# Estimate power at the typical corner
progress "power at tt_025C_1v80, 100 MHz, vectorless"
FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__tt_025C_1v80.lib FLOW_ODB=$results/6_final.odb \
  FLOW_SDC=flow/constraints.sdc FLOW_SPEF=$results/6_final.spef \
  openroad -no_init -no_splash -exit flow/power.tcl > "$reports/hibskew_power.txt" 2>&1 \
  || fail "power, see $reports/hibskew_power.txt"

# Read the figures
"$PYTHON" -m hibskew.flowreport --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --slow "$reports/hibskew_slow.txt" --fast "$reports/hibskew_fast.txt" \
  --power "$reports/hibskew_power.txt" || fail "figures could not be read"
