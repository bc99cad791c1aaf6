#!/bin/sh
# usage: flow/run.sh [RUN_FOLDER]
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
run=${1:-build/flow_work}
mkdir -p "$run"
cd "$run"

# old results must not stand in for a failed run
rm -rf logs objects reports results

# abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk"

# worst slack with one corner loaded at a time
final=results/ihp-sg13g2/tuner/base
for corner in slow fast; do
    CORNER=$corner FINAL=$final SDC="$flow/constraint.sdc" \
        openroad -exit -no_init -no_splash "$flow/slack.tcl" > "reports/slack_$corner.log"
done
