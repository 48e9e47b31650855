#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")/orfs
cores=${FLOW_CORES:-2}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools and kit
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "missing ORFS: \$FLOW_HOME/Makefile"
lib_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
for lib in "$SLOW_LIB" "$FAST_LIB"; do
  [ -f "$lib" ] || fail "missing Liberty: $lib"
done

# abc hangs with a long TMPDIR
export TMPDIR=/tmp
export RAPLOCK_ROOT=$root

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# synthesis to detailed route
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" route > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  fail "ORFS stopped, see $work/make.log"
fi

# timing after route and the routed netlist
results=$work/results/sky130hd/raplock_ctrl/base
[ -f "$results/5_route.odb" ] || fail "no routed database in $results"
if ! ROUTED_DB=$results/5_route.odb TIMING_SDC=$root/flow/raplock_ctrl.sdc OUT_DIR=$work \
    RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
    openroad -no_init -threads "$cores" -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1; then
  tail -n 40 "$work/timing.log" >&2
  fail "timing after route stopped, see $work/timing.log"
fi

cd "$root"
python3 -m raplock.flow "$work"
