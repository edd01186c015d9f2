#!/bin/sh
# ---------------------------------------------------------------------------
# flow.sh  sequencer through the stock OpenROAD flow, RTL to routed GDS
# ---------------------------------------------------------------------------
# Usage: logic/flow.sh RUN_FOLDER
#
# Runs $FLOW_HOME/Makefile (platform sky130hd) with logic/flow/config.mk up to
# the finished design in RUN_FOLDER, which must lie outside $FLOW_HOME and
# outside the checkout's tracked files (build/ is ignored by git). The flow's
# logs, objects, reports and results in RUN_FOLDER are removed first, so
# every run starts from the RTL.
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd -P)
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD flow's flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
flow_home=$(cd "$FLOW_HOME" && pwd -P)
run=$(realpath -m "$1")

case "$run/" in
    "$flow_home"/*)
        echo "flow.sh: $run lies inside FLOW_HOME" >&2
        exit 2 ;;
    "$root"/build/*) ;;
    "$root"/*)
        echo "flow.sh: $run lies inside the checkout outside build/" >&2
        exit 2 ;;
esac

mkdir -p "$run"

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp
case "${TERM:-dumb}" in
    dumb) export TERM=xterm ;;
esac

rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

exec make --no-print-directory -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/logic/flow/config.mk" \
    WORK_HOME="$run" \
    finish
