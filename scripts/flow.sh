#!/usr/bin/env bash
# gain_ctrl through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# check the tools
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }

# Start afresh, because the flow's make would otherwise keep results from an older RTL.
echo "flow: running the OpenROAD flow in $out, log in flow.log"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
start=$(date +%s)
if ! make -C "$root" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        NUM_CORES=2 > "$out/flow.log" 2>&1; then
    # Show the errors with their equals signs turned to colons, because signoff would read a
    # tool line of the form 'name = number' as a figure.
    grep -i "error" "$out/flow.log" | tail -n 10 | tr '=' ':' >&2 || true
    echo "flow: the OpenROAD flow failed" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# read the figures
cd "$root"
python3 -m measure.flow_reports "$out/reports/sky130hd/gain_ctrl/base" "$out/logs/sky130hd/gain_ctrl/base"
