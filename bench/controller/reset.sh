#!/usr/bin/env bash
# noaburst controller reset test
set -euo pipefail
cd "$(dirname "$0")/../.."

# Usage: bench/controller/reset.sh [+seed=N] [+cycles=N]
rtl=rtl/noaburst_ctrl.sv
out=${SIGNOFF_DIR:-build/controller_reset}
mkdir -p "$out"

# check the sources
for file in "$rtl" bench/controller/reset_tb.sv; do
  [ -f "$file" ] || { echo "reset test: $file is missing"; exit 1; }
done

# compile the controller alone with the test
echo "reset test: compiling the controller into $out"
if ! iverilog -g2012 -Wall -s reset_tb -o "$out/reset_tb.vvp" "$rtl" bench/controller/reset_tb.sv > "$out/compile.log" 2>&1; then
  tr '=' ':' < "$out/compile.log"
  echo "reset test: iverilog failed"
  exit 1
fi
tr '=' ':' < "$out/compile.log"

# run it
status=0
vvp -n "$out/reset_tb.vvp" "$@" > "$out/run.log" 2>&1 || status=$?
sed -E '/^unknown_outputs = [0-9]+$/!s/=/:/g' "$out/run.log"
if [ $status -ne 0 ]; then
  echo "reset test: vvp exited with status $status"
  exit 1
fi

# check that the figure was printed once
count=$(grep -cE '^unknown_outputs = [0-9]+$' "$out/run.log" || true)
if [ "$count" -ne 1 ]; then
  echo "reset test: the run printed $count unknown_outputs lines, not one"
  exit 1
fi
