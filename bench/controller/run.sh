#!/usr/bin/env bash
# noaburst controller bench
set -euo pipefail
cd "$(dirname "$0")/../.."

# Usage: bench/controller/run.sh [--params FILE] [+seed=N] [+accesses=N]
params=tests/cases/model_typical.params
if [ "${1:-}" = "--params" ]; then
  [ $# -ge 2 ] || { echo "controller bench: --params needs a file"; exit 1; }
  params=$2
  shift 2
fi
out=${SIGNOFF_DIR:-build/controller}
mkdir -p "$out"

# check the sources
for file in rtl/noaburst_ctrl.sv model/noaburst_model.sv bench/controller/controller_tb.sv bench/trim_code.sp "$params"; do
  [ -f "$file" ] || { echo "controller bench: $file is missing"; exit 1; }
done

# take the committed trim code
trim=$(python3 bench/trim/trim_measure.py) || { echo "controller bench: cannot read the trim code of bench/trim_code.sp"; exit 1; }

# compile the controller, the model and the bench
# Tool messages are passed on with '=' replaced, so that no line of theirs reads as a figure.
echo "controller bench: compiling into $out"
if ! iverilog -g2012 -Wall -s controller_tb -o "$out/controller_tb.vvp" \
    rtl/noaburst_ctrl.sv model/noaburst_model.sv bench/controller/controller_tb.sv > "$out/compile.log" 2>&1; then
  tr '=' ':' < "$out/compile.log"
  echo "controller bench: iverilog failed"
  exit 1
fi
tr '=' ':' < "$out/compile.log"

# run it, keeping only the bench's own two figure lines
echo "controller bench: running with $params at trim code $trim"
status=0
vvp -n "$out/controller_tb.vvp" "+noaburst_params=$params" "+trim=$trim" "$@" > "$out/run.log" 2>&1 || status=$?
sed -E '/^(failures|checks) = [0-9]+$/!s/=/:/g' "$out/run.log"
if [ $status -ne 0 ]; then
  echo "controller bench: vvp exited with status $status"
  exit 1
fi

# check that each figure was printed once
for figure in failures checks; do
  count=$(grep -cE "^$figure = [0-9]+$" "$out/run.log" || true)
  if [ "$count" -ne 1 ]; then
    echo "controller bench: the run printed $count $figure lines, not one"
    exit 1
  fi
done
