#!/bin/sh
# Runs the stock OpenROAD flow on rtl/ into the folder given (build/flow by default).
set -eu

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$project/build/flow}" && cd "${1:-$project/build/flow}" && pwd)

# Yosys's abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
export TERM=xterm

exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$project/flow/config.mk" \
    PROJECT="$project" \
    WORK_HOME="$work" \
    NUM_CORES=3 \
    finish
