#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ $# -eq 1 ] || [ $# -eq 2 ] || { echo "usage: flow/run.sh WORK_DIR [CONFIG]" >&2; exit 2; }
config=$(realpath "${2:-$root/flow/config.mk}")

mkdir -p "$1"
work=$(cd "$1" && pwd)
case "$work/" in
    "$root/flow/"* | "$(realpath "$FLOW_HOME")/"*)
        echo "flow/run.sh: $work is inside flow/ or FLOW_HOME" >&2; exit 2 ;;
esac

# A caller's make must not pass its options and variables to the flow's make.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Yosys's abc can hang with a long TMPDIR when TERM is unset, as in CI.
export TMPDIR=/tmp

# The flow skips stages whose results look up to date, so every run starts empty.
cd "$work"
rm -rf logs objects reports results
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" OR_SEED=42 NUM_CORES=2 \
    finish > flow.log 2>&1 \
    || { tail -n 40 flow.log >&2; echo "flow/run.sh: flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow/run.sh: finished in $(( $(date +%s) - start )) s in $work"
