#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=${1:-build/flow}
for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "seq_flow: $tool not found" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "seq_flow: no stock flow in FLOW_HOME" >&2
  exit 1
fi

# a fresh run in the work folder
mkdir -p "$work"
cd "$work"
design=sky130hd/jestr_seq/base
rm -rf "logs/$design" "objects/$design" "reports/$design" "results/$design"
# The stock flow's rules are serial: a parallel make that calls this script must not pass its jobs down.
orfs=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=.)

# synthesis to the routed, extracted design
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "seq_flow: the flow stopped ($work/flow.log)" >&2
  exit 1
fi

# Each corner is timed in a session of its own, because one session with both mixes their clock latencies.
for corner in slow fast; do
  if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/final_sta.tcl" RUN_LOG_NAME_STEM="seq_sta_$corner" \
      SEQ_CORNER="$corner" > "sta_$corner.log" 2>&1; then
    tail -n 40 "sta_$corner.log" >&2
    echo "seq_flow: timing at $corner stopped ($work/sta_$corner.log)" >&2
    exit 1
  fi
done

python3 "$root/flow/flow_figures.py" \
  --timing "reports/$design/seq_sta_slow.rpt" "reports/$design/seq_sta_fast.rpt" \
  --route "logs/$design/5_2_route.json"
