#!/usr/bin/env bash
# The stock OpenROAD flow (ORFS, ihp-sg13g2) on vp_seq, with its work folders under build/flow/.
#   flow/run.sh           run it afresh
#   flow/run.sh --reuse   keep build/flow if it was made from the same sources and finished
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
WORK=$ROOT/build/flow
SOURCES=(rtl/vp_seq.sv flow/config.mk flow/vp_seq.sdc flow/tracks.tcl flow/fastroute.tcl flow/run.sh)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
stamp=$( { sha256sum "${SOURCES[@]}"; echo "FLOW_HOME=$FLOW_HOME"; } | sha256sum | cut -d' ' -f1)
final=$WORK/results/ihp-sg13g2/vp_seq/base/6_final.odb

if [[ ${1:-} == --reuse && -f $WORK/sources.sha256 && -f $final ]] \
   && [[ $(cat "$WORK/sources.sha256") == "$stamp" ]]; then
  echo "flow: reusing build/flow (same sources, run took $(cat "$WORK/runtime_s") s)"
  exit 0
fi

rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)
# Yosys's abc hangs on a long TMPDIR.
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
       WORK_HOME="$WORK" NUM_CORES=2 > "$WORK/flow.log" 2>&1; then
  tail -n 30 "$WORK/flow.log"
  echo "flow: ORFS failed, see build/flow/flow.log"
  exit 1
fi
[[ -f $final ]] || { echo "flow: no 6_final.odb after the run"; exit 1; }
echo $(( $(date +%s) - start )) > "$WORK/runtime_s"
echo "$stamp" > "$WORK/sources.sha256"
echo "flow: ORFS finished in $(cat "$WORK/runtime_s") s (build/flow/flow.log)"
