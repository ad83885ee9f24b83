#!/bin/sh
# trim_ctrl through the stock OpenROAD flow for ihp-sg13g2, into build/flow
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

if [ ! -f "$flow_home/platforms/ihp-sg13g2/config.mk" ]; then
	echo "no ihp-sg13g2 platform under $flow_home" >&2
	exit 1
fi

rm -rf build/flow
mkdir -p build/flow
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/build/flow" \
		NUM_CORES=2 finish > build/flow/flow.log 2>&1; then
	tail -n 30 build/flow/flow.log >&2
	echo "the flow failed, see build/flow/flow.log" >&2
	exit 1
fi
