#!/usr/bin/env bash
# Sequencer through the stock ORFS flow
# Runs $FLOW_HOME's flow on flow/config.mk into build/flow/ (one thread); prints its CPU time.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
rm -rf build/flow && mkdir -p build/flow
export HINREX_ROOT=$root
/usr/bin/time -f '%U %S' -o build/flow/cpu.txt \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/build/flow" \
  NUM_CORES=1 finish > build/flow/flow.log 2>&1 || { tail -30 build/flow/flow.log; exit 1; }
read -r u s < build/flow/cpu.txt
echo "flow: done, $(python3 -c "print(f'{($u + $s) / 60:.1f}')") CPU-minutes (build/flow/flow.log)"
