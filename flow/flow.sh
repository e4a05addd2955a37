#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh    sequencer through the stock flow, then per-corner timing
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
cores=$(nproc)
(( cores > 2 )) && cores=2

for tool in make yosys openroad sta klayout; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: there is no stock flow under FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A" ] || { echo "error: the sky130A kit is not under PDK_ROOT ($PDK_ROOT)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Stock flow, synthesis to the final report
# ----------------------------------------------------------------------------

env -u MAKEFLAGS make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  finish > "$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log" >&2; echo "error: the stock flow failed, see $work/flow.log" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Each corner timed with its own Liberty alone
# ----------------------------------------------------------------------------

results=$work/results/sky130hd/sequencer/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/sequencer.sdc sta -no_init -no_splash -exit "$root/flow/corner.tcl" > "$work/timing_$name.rpt" 2>&1 \
    || { tail -20 "$work/timing_$name.rpt" >&2; echo "error: timing at the $name corner failed" >&2; exit 1; }
done
