#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTPUT_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set; it names the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# The flow writes only under WORK_HOME; FLOW_HOME may be read-only.
# One core: openroad threads and make jobs both.
make -C "$FLOW_HOME" -j1 \
  DESIGN_CONFIG="$root/flow/config.mk" \
  BOMRET_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  finish
