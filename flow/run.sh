#!/usr/bin/env bash
# noaburst controller flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$(realpath -m "${1:-$root/build/flow}")
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
verilog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
results=$work/results/sky130hd/noaburst_ctrl/base

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

# Progress lines carry no '=', because every 'name = number' line is read as a figure.
fail() {
  echo "flow: $1" >&2
  if [ -n "${2:-}" ] && [ -f "$2" ]; then
    tail -n 20 "$2" | tr '=' ':' >&2
  fi
  exit 1
}

for tool in make openroad yosys iverilog vvp python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD-flow-scripts under FLOW_HOME"
[ -d "$library" ] || fail "no sky130_fd_sc_hd Liberty under $library"

# build from source in a clean folder
case "$work" in
  "$root"/build/?*) ;;
  *) fail "the work folder must lie under $root/build" ;;
esac
rm -rf "$work"
mkdir -p "$work"
echo "flow: synthesis to routing and KLayout DRC in $work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$(nproc)" finish drc > "$work/flow.log" 2>&1 || fail "the flow failed, see $work/flow.log" "$work/flow.log"

# activity of the routed netlist on the power sequence
echo "flow: activity of the routed netlist on the power sequence"
plusargs=$(python3 "$root/flow/power_vectors.py" "$work/power.vectors") || fail "no power vectors"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o "$work/power_bench.vvp" \
  "$verilog/primitives.v" "$verilog/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/flow/power_bench.sv" \
  > "$work/power_bench.log" 2>&1 || fail "the power bench does not compile" "$work/power_bench.log"
# shellcheck disable=SC2086
vvp -n "$work/power_bench.vvp" $plusargs "+vcd=$work/power.vcd" >> "$work/power_bench.log" 2>&1 \
  || fail "the power bench failed" "$work/power_bench.log"
grep -q "^power_bench: done" "$work/power_bench.log" || fail "the power bench did not finish" "$work/power_bench.log"

# delays and power of the routed design
echo "flow: delays at the slow and fast corners, power at typical"
FLOW_RESULTS=$results FLOW_SOURCE=$root/flow ANALYSIS_REPORT=$work/analysis.rpt ACTIVITY_VCD=$work/power.vcd \
  SLOW_LIB_FILES=$library/sky130_fd_sc_hd__ss_n40C_1v60.lib \
  FAST_LIB_FILES=$library/sky130_fd_sc_hd__ff_100C_1v95.lib \
  TYPICAL_LIB_FILES=$library/sky130_fd_sc_hd__tt_025C_1v80.lib \
  openroad -exit -no_init "$root/flow/analysis.tcl" > "$work/analysis.log" 2>&1 \
  || fail "the analysis failed" "$work/analysis.log"
grep -q "Annotated [1-9][0-9]* pin activities" "$work/analysis.log" || fail "no activity was read from the power bench" "$work/analysis.log"

python3 "$root/flow/report.py" "$work" --analysis "$work/analysis.rpt"
