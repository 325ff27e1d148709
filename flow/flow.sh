#!/usr/bin/env bash
# ============================================================================
# flow.sh                      slice_ctrl through the OpenROAD flow
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "flow: $*" >&2; exit 1; }

# ---------------------------------------------------------------- tools
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
[ -d "$FLOW_HOME" ] || fail "no OpenROAD-flow-scripts in $FLOW_HOME"
for tool in make openroad sta yosys klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -x /usr/bin/time ] || fail "/usr/bin/time is missing (Debian's time)"

# Pin access spends about half of its time in glibc's malloc, and runs 1.8
# times as fast on jemalloc.
jemalloc=/usr/lib/x86_64-linux-gnu/libjemalloc.so.2
[ -r "$jemalloc" ] || fail "$jemalloc is missing (Debian's libjemalloc2)"

work=$PWD/build/flow
rm -rf "$work"
mkdir -p "$work"

# The flow's DRC deck asks for four threads. The machine is shared, so a
# run-time copy runs on one.
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
sed 's/^threads(4)$/threads(1)/' "$deck" >"$work/sky130hd.lydrc"
[ "$(grep -c '^threads(1)$' "$work/sky130hd.lydrc")" = 1 ] || fail "no threads(4) line in $deck"

# ---------------------------------------------------------------- run
# The flow's own tool paths point into a build tree that this machine lacks.
settings=(
    -f "$FLOW_HOME/Makefile"
    FLOW_HOME="$FLOW_HOME"
    DESIGN_CONFIG="$PWD/flow/config.mk"
    WORK_HOME="$work"
    OPENROAD_EXE="$(command -v openroad)"
    OPENSTA_EXE="$(command -v sta)"
    YOSYS_EXE="$(command -v yosys)"
    KLAYOUT_DRC_FILE="$work/sky130hd.lydrc"
    NUM_CORES="${FLOW_THREADS:-2}"
)
start=$(date +%s)
if ! (cd "$work" && LD_PRELOAD=$jemalloc /usr/bin/time -f '%U %S' -o "$work/cpu" \
        make "${settings[@]}" finish drc >"$work/flow.log" 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    fail "a flow step failed; the whole log is $work/flow.log"
fi
wall=$(( $(date +%s) - start ))
read -r user sys <"$work/cpu"
echo "flow: wall time $wall s, CPU time $user s user and $sys s system"

# ---------------------------------------------------------------- figures
python3 flow/reports.py "$work"
