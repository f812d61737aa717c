#!/usr/bin/env bash
# Code decoder flow
set -euo pipefail
cd "$(dirname "$0")/.."

stage=${1:-all}
case "$stage" in
  synth) work=build/flow/synth ;;
  all) work=build/flow/run ;;
  *) echo "usage: flow/run.sh [synth|all]" >&2; exit 2 ;;
esac

# Check the tools
for tool in yosys openroad klayout make python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
for variable in FLOW_HOME PDK_ROOT; do
  [ -n "${!variable:-}" ] || { echo "$variable is not set" >&2; exit 1; }
done

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2)
results="$work/results/sky130hd/code_decoder/base"
reports="$work/reports/sky130hd/code_decoder/base"
logs="$work/logs/sky130hd/code_decoder/base"

# Synthesis alone
if [ "$stage" = synth ]; then
  echo "synthesising into $work"
  "${flow[@]}" synth > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; exit 1; }
  test -s "$results/1_2_yosys.v" || { echo "yosys wrote no netlist" >&2; exit 1; }
  exit 0
fi

# Whole flow
echo "running the flow into $work"
"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; exit 1; }

# KLayout DRC of the final GDS
# The stock deck asks for four threads, so a run-time copy asks for one.
echo "running KLayout DRC"
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"
grep -q '^threads(1)' "$work/drc.lydrc" || { echo "no thread count in the DRC deck" >&2; exit 1; }
"${flow[@]}" drc KLAYOUT_DRC_FILE="$work/drc.lydrc" > "$work/drc.log" 2>&1 || { tail -20 "$work/drc.log" >&2; exit 1; }

# Timing and antennas on the routed block
# The stock run target pipes through tee and so always exits 0. The report is written last,
# and a missing one fails below.
echo "checking timing and antennas"
DECODER_SDC="$PWD/flow/code_decoder.sdc" DECODER_CHECKS="$PWD/$reports/final_checks.rpt" \
  "${flow[@]}" run RUN_SCRIPT=flow/final_checks.tcl RUN_LOG_NAME_STEM=7_final_checks \
  > "$work/checks.log" 2>&1 || { tail -20 "$work/checks.log" >&2; exit 1; }

# Figures
python3 scripts/flow_report.py "$logs/5_2_route.log" "$reports/5_route_drc.rpt" \
  "$reports/6_drc.lyrdb" "$reports/final_checks.rpt"
