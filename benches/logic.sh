#!/bin/sh
# ============================================================================
# logic.sh                     builds and runs the logic bench and reset test
# ============================================================================

set -u

out=${1:-${SIGNOFF_DIR:-build/logic}}
params=model/params/tt_3v3_27c.txt
status=0

mkdir -p "$out"

fail() {
    echo "logic: $*" >&2
    status=1
}

# A summary line must appear exactly once, as the bench's last word.
summary() {
    count=$(grep -c "^$1 = [0-9][0-9]*\$" "$2")
    if [ "$count" -ne 1 ]; then
        fail "$2 holds $count lines '$1 = N'"
        return
    fi
    grep "^$1 = " "$2"
}

# ---------------------------------------------------------------- reset test
if iverilog -g2012 -s slice_ctrl_reset_tb -o "$out/reset.vvp" \
        rtl/slice_ctrl.sv benches/slice_ctrl_reset_tb.sv >"$out/reset_build.log" 2>&1; then
    vvp -n "$out/reset.vvp" >"$out/reset.log" 2>&1 || fail "reset test stopped, see $out/reset.log"
    grep -E '^(FAIL|reset )' "$out/reset.log"
    summary unknown_outputs "$out/reset.log"
else
    cat "$out/reset_build.log" >&2
    fail "iverilog could not build the reset test"
fi

# ---------------------------------------------------------------- bench with the model
# model/sources.f lists the model's files in compile order, package first.
if [ ! -f model/sources.f ]; then
    fail "no model file list in model/sources.f"
elif [ ! -f "$params" ]; then
    fail "no model parameters in $params"
elif iverilog -g2012 -s slice_ctrl_tb -o "$out/bench.vvp" \
        rtl/slice_ctrl.sv -c model/sources.f benches/slice_ctrl_tb.sv >"$out/bench_build.log" 2>&1; then
    vvp -n "$out/bench.vvp" +model_params="$params" >"$out/bench.log" 2>&1 ||
        fail "bench stopped, see $out/bench.log"
    grep -E '^(FAIL|case |calibration |reset |worst: )' "$out/bench.log"
    summary failures "$out/bench.log"
else
    cat "$out/bench_build.log" >&2
    fail "iverilog could not build the bench"
fi

exit $status
