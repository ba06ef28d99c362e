#!/usr/bin/env bash
# phomap_ctrl through the stock flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUT" >&2
  exit 2
fi
flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# start from an empty work area
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# Point TMPDIR at /tmp, where yosys-abc writes its scratch files.
export TMPDIR=/tmp

# run every stage up to the final reports, without the flow's own LVS
echo "flow: phomap_ctrl into $out with ${NUM_CORES:-2} cores" >&2
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" \
  NUM_CORES="${NUM_CORES:-2}" ${PHOMAP_RTL:+PHOMAP_RTL="$PHOMAP_RTL"}
