#!/usr/bin/env bash
# Loop model and transistor loop bench
source benches/common.sh
source benches/ring_table.sh
source benches/characterise.sh
need_signoff

mode=${1:-loop}
case $mode in
    model | loop) ;;
    *) fail "usage: benches/loop.sh model|loop" ;;
esac
run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
model_bin="$root/build/model/bin"
for program in model jitter agreement spur; do
    [ -x "$model_bin/$program" ] || fail "loop model not built ($model_bin/$program; make all)"
done

# Measure the blocks at this corner into the model's parameters
characterise "$run/blocks" "$run/params.txt"

# Run the model over references, the target's place in its band, starting phases and noise seeds
echo "# loop model at $SIGNOFF_CORNER, from the parameters of this run"
# A run that did not lock or trim leaves its figure out, so that its row fails.
if ! "$model_bin/model" --mode summary --params "$run/params.txt" > "$run/summary.txt" 2> "$run/summary.err"; then
    sed 's/^/# model: /' "$run/summary.err"
    echo "# some of the model's cold starts did not lock or trim; their figures are not printed"
fi
grep '^# ' "$run/summary.txt" | grep -v '^# bandwidth at' || true
grep -E '^(lock_us|trim_us|bandwidth_mhz|trim_code|trim_code_spread|g_lock|error_after_trim_ps) = ' "$run/summary.txt" || true
g_lock=$(figure g_lock "$run/summary.txt")

# Estimate the jitter from the ring's sensitivity and the device noise
"$model_bin/jitter" --params "$run/params.txt" --gain "$g_lock" --ref-hz 400e6 --table "$run/phase_noise.txt" \
    > "$run/jitter.txt" || fail "no jitter estimate (see $run/jitter.txt)"
cat "$run/jitter.txt"
[ "$mode" = loop ] || exit 0
trim_code=$(figure trim_code "$run/summary.txt")
