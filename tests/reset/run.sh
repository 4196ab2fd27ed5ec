#!/usr/bin/env bash
# Icarus reset test of the calibration controller
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/reset}"
if [ $# -gt 0 ]; then
    controller=("$@")
else
    controller=("$root/rtl/majnull_ctrl.sv")
fi

fail() {
    echo "reset: $*" >&2
    exit 1
}

# Check the tools
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done

mkdir -p "$work"
rm -f "$work/tb_reset.vvp" "$work/reset.log"

# Build the testbench
echo "reset: compiling ${controller[*]}"
if ! iverilog -g2012 -o "$work/tb_reset.vvp" "$root/tests/reset/tb_reset.sv" \
    "$root/tests/reset/reset_probe.sv" "${controller[@]}" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    fail "the testbench did not compile"
fi

# Run it
if ! vvp -n "$work/tb_reset.vvp" > "$work/reset.log" 2>&1; then
    tail -n 20 "$work/reset.log" >&2
    fail "the simulation failed or did not finish"
fi

# Pass the progress on, then the summary if it is there exactly once
summary="$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log" || true)"
grep -v '^unknown_outputs' "$work/reset.log" || true
[ "$(printf "%s" "$summary" | grep -c .)" = 1 ] ||
    fail "the simulation printed no single summary line"
grep -q '\$finish called' "$work/reset.log" || fail "the simulation did not reach its end"
echo "$summary"
