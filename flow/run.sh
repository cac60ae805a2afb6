#!/usr/bin/env bash
# The training logic through the stock ORFS flow: flow/run.sh RTL_FILE...
set -euo pipefail

repo=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${MEKAR_FLOW_WORK:-$repo/build/flow}
# three threads: the detailed route uses them all, and the rest of the flow mostly one (doc/flow.md)
cores=${NUM_CORES:-3}

[ $# -gt 0 ] || { echo "flow: no RTL files given" >&2; exit 1; }
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile under FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
rtl=()
for file in "$@"; do
  [ -f "$file" ] || { echo "flow: no RTL file $file" >&2; exit 1; }
  rtl+=("$(cd "$(dirname "$file")" && pwd)/$(basename "$file")")
done

# every output of ORFS under build/flow, from a clean start
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$repo/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  MEKAR_RTL="${rtl[*]}" \
  finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: ORFS failed, log in $work/flow.log" >&2; exit 1; }
echo "$(( $(date +%s) - start ))" > "$work/seconds"
