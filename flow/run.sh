#!/usr/bin/env bash
# OpenROAD flow on the trim controller

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
design=natal_ladder_ctrl
platform=sky130hd
corners=(slow fast)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the flow and the kit
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
target=$(sed -n 's/^\.param trim_target *= *\([0-9][0-9]*\).*/\1/p' "$root/benches/trim_target.spice")
[ -n "$target" ] || fail "no trim_target in benches/trim_target.spice"

# Clear this design's earlier run
mkdir -p "$work"
work=$(cd "$work" && pwd)
for part in logs objects reports results; do
  rm -rf "${work:?}/$part/$platform/$design"
done
log=$work/flow.log
: > "$log"
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base

# Keep Python bytecode out of FLOW_HOME
export PYTHONDONTWRITEBYTECODE=1

# Run each stage of the stock flow
echo "flow: $design (TARGET $target) on $platform, work in $work"
for stage in synth floorplan place cts route finish; do
  start=$SECONDS
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES=2 "$stage" >> "$log" 2>&1; then
    tail -n 30 "$log" | sed 's/^/  log: /' >&2
    fail "stage $stage failed, see $log"
  fi
  echo "flow: $stage done in $((SECONDS - start)) s"
done

# Confirm that synthesis took the product target
taken=$(awk '$1 == "parameter" && $2 == "\\TARGET" {print $3}' \
  "$results/1_1_yosys_canonicalize.rtlil" | sort -u | tr '\n' ' ')
[ "$taken" = "$target " ] || fail "synthesis took TARGET '$taken', not $target"

# Confirm that each corner was timed with its own extraction
for corner in "${corners[@]}"; do
  [ -s "$results/6_final_$corner.spef" ] || fail "no extraction of the $corner corner"
  grep -q "^figures: corner $corner extracted with " "$log" || fail "the $corner corner was not read with its own RC"
done

# Read the figures
python3 "$root/tools/flow_report.py" \
  --drc "$reports/5_route_drc.rpt" \
  --timing "$reports/6_corner_timing.rpt" \
  --register-timing "$reports/6_register_timing.rpt" \
  --setup-check "$reports/6_check_setup.rpt" \
  --corners "${corners[@]}"
