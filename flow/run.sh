#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# One thread keeps detailed routing repeatable and within the bench's core share.
exec make -C "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-1}" \
  finish
