#!/usr/bin/env bash
# Stock OpenROAD flow of the DLL logic
# Usage: flow/run.sh RUN_FOLDER
# Runs ORFS on ASAP7 from synthesis to the final report with flow/config.mk, every output in RUN_FOLDER,
# then writes the slow and fast Liberty lists there for the timing of the routed design.
set -euo pipefail
project=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
run=${1:?usage: flow/run.sh RUN_FOLDER}
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Tools
if ! command -v openroad >/dev/null || ! command -v yosys >/dev/null; then
  echo "flow: openroad or yosys is missing from this machine" >&2
  exit 1
fi
if [ ! -f "$flow_home/Makefile" ]; then
  echo "flow: no OpenROAD flow at $flow_home" >&2
  exit 1
fi

# Flow, one thread, from the run folder so nothing is written under the flow or the project
orfs=(make --no-print-directory -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$run"
      DESIGN_CONFIG="$project/flow/config.mk" NUM_CORES=1)
cd "$run"
echo "flow: ORFS from synthesis to the final report in $run"
OMP_NUM_THREADS=1 "${orfs[@]}" finish

# Liberty of the slow and fast corners
"${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES > "$run/libraries.txt"

# The flow's LVS target stops as installed, because the ASAP7 platform names no CDL netlist of its cells
# (CDL_FILE), so the run ends here.
echo "flow: make lvs is not run, it fails as installed: the ASAP7 platform sets no CDL_FILE for the cells' netlist"
