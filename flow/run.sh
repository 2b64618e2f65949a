#!/usr/bin/env bash
# arguments are targets of the flow's Makefile, finish by default
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$PWD/flow/config.mk" \
  WORK_HOME="$PWD/build/flow" \
  NUM_CORES="${NUM_CORES:-3}" \
  "${@:-finish}"
