#!/usr/bin/env bash
# Reset test of the control logic
set -uo pipefail

run=${SIGNOFF_DIR:-build/reset}

fail() {
    echo "error: $*" >&2
    exit 1
}

# Check the tools and sources
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"
sources=(rtl/seiquad_*.sv)
[ -f rtl/seiquad_ctrl.sv ] || fail "no rtl/seiquad_ctrl.sv; run from the project root"
[ -f rtl/tb/reset_tb.sv ] || fail "no reset testbench rtl/tb/reset_tb.sv"
mkdir -p "$run" || fail "cannot make $run"

# Compile the logic with the reset testbench
echo "compiling ${#sources[@]} logic files and the reset testbench in $run" >&2
iverilog -g2012 -Wall -Wno-timescale -o "$run/reset_tb.vvp" "${sources[@]}" rtl/tb/reset_tb.sv > "$run/compile.log" 2>&1 \
    || fail "compile failed (see $run/compile.log)"

# Run it and insist on its closing figure
echo "running the reset testbench" >&2
vvp -n "$run/reset_tb.vvp" > "$run/reset.log" 2>&1 || fail "simulation failed (see $run/reset.log)"
grep -v -e '^reset_checks = ' -e '^unknown_outputs = ' "$run/reset.log" | sed 's/^/  /' >&2
checks=$(sed -n 's/^reset_checks = \([0-9][0-9]*\)$/\1/p' "$run/reset.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$run/reset.log")
[ -n "$checks" ] && [ "$checks" -gt 0 ] || fail "the testbench checked no outputs (see $run/reset.log)"
[ -n "$unknown" ] || fail "the testbench printed no unknown_outputs (see $run/reset.log)"
echo "reset_checks = $checks"
echo "unknown_outputs = $unknown"
