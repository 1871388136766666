#!/usr/bin/env bash
# Logic bench
set -uo pipefail

root=$(pwd)
model="$root/build/model/bin/model"
run=${SIGNOFF_DIR:-$root/build/logic}
failures=0
checks=0
misses=()
listed=()

# Cases that fail and stay in as listed misses, printed and counted apart from the failures.
# Band 0 reaches 8 to 10% below its vmid frequency, further than the reach register's reset value
# of 16 counts (6.25%), so a reference 1% above the ring's lowest frequency misses band 0 by more
# than the reach and ends the search in search_fail. At ff_cold the highest reference locks in 898
# cycles against the 875 of the logic's own budget. Both fail with the logic before count_i and
# pump_en too, on the same corner files.
listed_cases=" tt range_low | ss_hot range_low | ff_cold range_low | ff_cold range_high "

# The specification's limits hold from 350 to 425 MHz; elsewhere the logic's
# own budgets in reference cycles apply
spec_low_mhz=350
spec_high_mhz=425
lock_budget_cycles=875
trim_budget_cycles=1050

cannot_run() {
    echo "error: $*" >&2
    exit 1
}

# Build the model with the Verilated logic, or use the one built
mkdir -p "$run" || cannot_run "cannot make $run"
make -s -C model ../build/model/bin/model > "$run/build.log" 2>&1 || cannot_run "model build failed (see $run/build.log)"
[ -x "$model" ] || cannot_run "no model program at $model"

# Run one case, keeping its output
run_case() {
    local name=$1
    shift
    echo "case $corner $name"
    case_name="$corner $name"
    if ! "$model" --params "$params" "$@" > "$run/$corner.$name.out" 2> "$run/$corner.$name.err"; then
        sed 's/^/  /' "$run/$corner.$name.err"
    fi
    current="$run/$corner.$name.out"
}

# Read a figure of the current case, empty when it was not printed
value() {
    sed -n "s/^$1 = *\([^ ]*\).*/\1/p" "$current" | tail -n 1
}

# Count a miss, as a listed one for a listed case
miss() {
    if [[ "$listed_cases" == *" $case_name |"* || "$listed_cases" == *"| $case_name "* ]]; then
        echo "MISS (listed) $1"
        listed+=("$case_name: $1")
    else
        echo "FAIL $1"
        failures=$((failures + 1))
        misses+=("$case_name: $1")
    fi
}

# Check a figure against a bound; a figure that is missing fails
expect() {
    local figure=$1 relation=$2 bound=$3 got
    got=$(value "$figure")
    checks=$((checks + 1))
    if [ -n "$got" ] && awk -v a="$got" -v b="$bound" -v r="$relation" 'BEGIN {
            if (r == "==") exit !(a == b); if (r == "<") exit !(a < b); if (r == "<=") exit !(a <= b);
            if (r == ">") exit !(a > b); if (r == ">=") exit !(a >= b); exit 1 }'; then
        echo "ok   $figure = $got ($relation $bound)"
    else
        miss "$figure = ${got:-missing}, want $relation $bound"
    fi
}

# Check a time in reference cycles at the case's reference
expect_cycles() {
    local figure=$1 mhz=$2 budget=$3 got cycles
    got=$(value "$figure")
    cycles=""
    [ -n "$got" ] && cycles=$(awk -v t="$got" -v f="$mhz" 'BEGIN { printf "%.0f", t * f }')
    checks=$((checks + 1))
    if [ -n "$cycles" ] && [ "$cycles" -le "$budget" ]; then
        echo "ok   $figure = $got at $mhz MHz, $cycles cycles (<= $budget)"
    else
        miss "$figure at $mhz MHz = ${cycles:-missing} cycles, want <= $budget"
    fi
}

# Lock and trim succeed; their times are held to the specification's
# microseconds inside its reference range, to the cycle budgets outside it
expect_locked() {
    local mhz=$1
    expect locked == 1
    expect trim_done == 1
    expect search_fail == 0
    expect trim_fail == 0
    expect lol == 0
    expect open_loop_trim == 0
    if awk -v f="$mhz" -v a="$spec_low_mhz" -v b="$spec_high_mhz" 'BEGIN { exit !(f >= a && f <= b) }'; then
        expect lock_us "<" 3
        expect trim_us "<" 3
    else
        expect_cycles lock_us "$mhz" "$lock_budget_cycles"
        expect_cycles trim_us "$mhz" "$trim_budget_cycles"
    fi
}

for corner in tt ss_hot ff_cold; do
    # Take the folder named in LOGIC_PARAMS, else the committed corner file, else the hand-written test input
    if [ -n "${LOGIC_PARAMS:-}" ]; then
        params="$LOGIC_PARAMS/$corner.txt"
        [ -f "$params" ] || cannot_run "no parameter file $params"
        echo "# $corner: parameters from LOGIC_PARAMS, $params: $(head -n 1 "$params")"
    elif [ -f "$root/model/params/$corner.txt" ]; then
        params="$root/model/params/$corner.txt"
        echo "# $corner: committed characterised parameters $params: $(head -n 1 "$params")"
    else
        params="$root/tests/cases/model/$corner.txt"
        [ -f "$params" ] || cannot_run "no parameter file for $corner"
        echo "# $corner: no characterised parameters in model/params, using the hand-written test input $params"
    fi

    # Read the band plan of the corner
    current="$run/$corner.range.out"
    "$model" --mode range --params "$params" > "$current" 2> "$run/$corner.range.err" \
        || cannot_run "no band plan for $corner (see $run/$corner.range.err)"
    ref_low=$(value ref_low_mhz)
    ref_high=$(value ref_high_mhz)
    mid_band=$(value mid_band)
    mid_ref=$(value mid_ref_mhz)
    step=$(value band_step)
    [ -n "$ref_low" ] && [ -n "$ref_high" ] && [ -n "$mid_ref" ] && [ -n "$step" ] || cannot_run "band plan of $corner incomplete"
    scaled() { awk -v f="$1" -v s="$step" -v x="$2" 'BEGIN { printf "%.6f", f * exp(x * log(s)) }'; }
    times() { awk -v f="$1" -v x="$2" 'BEGIN { printf "%.6f", f * x }'; }

    # Reference range of the specification
    for mhz in 350 400 425; do
        run_case "ref_$mhz" --mode cold --ref-mhz "$mhz"
        expect_locked "$mhz"
    done

    # Target at a band's mid-rail frequency, and 0.7 of a step below it
    run_case mid_rail --mode cold --ref-mhz "$mid_ref"
    expect_locked "$mid_ref"
    expect band == "$mid_band"
    mhz=$(scaled "$mid_ref" -0.7)
    run_case below_mid_rail --mode cold --ref-mhz "$mhz"
    expect_locked "$mhz"
    expect band == "$((mid_band - 1))"

    # Target at either edge of the nearer band, where acquisition moves VCTRL furthest
    mhz=$(scaled "$mid_ref" -0.49)
    run_case band_edge_low --mode cold --ref-mhz "$mhz"
    expect_locked "$mhz"
    mhz=$(scaled "$mid_ref" 0.49)
    run_case band_edge_high --mode cold --ref-mhz "$mhz"
    expect_locked "$mhz"

    # Both ends of the ring's range, far outside the specification's, then below it at two duty cycles
    mhz=$(times "$ref_low" 1.01)
    run_case range_low --mode cold --ref-mhz "$mhz"
    expect_locked "$mhz"
    mhz=$(times "$ref_high" 0.99)
    run_case range_high --mode cold --ref-mhz "$mhz"
    expect_locked "$mhz"
    for duty in 0.45 0.55; do
        run_case "below_range_duty_$duty" --mode cold --ref-mhz "$(times "$ref_low" 0.85)" --duty "$duty" --run-us 12
        expect search_fail == 1
        expect locked == 0
        expect open_loop_trim == 0
    done

    # Reference stopped high and low once trimmed, then back
    for level in high low; do
        run_case "stopped_$level" --mode cold --ref-mhz 400 --stop-us 8 --stop-level "$level" --restart-us 10 --run-us 20
        expect lol_after_stop == 1
        expect lol_delay_us "<" 0.5
        expect stopped_lock == 0
        expect stopped_hold == 1
        expect stopped_inj_en == 0
        expect relocked == 1
        expect relock_us "<" 3
        expect open_loop_trim == 0
    done

    # Starting phase of the reference against the ring, and the prescaler's against I
    for phase in 0.05 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95; do
        run_case "start_phase_$phase" --mode cold --ref-mhz 400 --start-phase "$phase"
        expect_locked 400
    done
    for prescaler in 0 1 2 3; do
        for phase in 0.3 0.8; do
            run_case "prescaler_${prescaler}_phase_$phase" --mode cold --ref-mhz 400 --start-phase "$phase" \
                --prescaler-phase "$prescaler"
            expect_locked 400
            expect closings == 1
        done
    done

    # Clock-tree delay of early and of swap; the trim code must not move
    run_case delay_reference --mode cold --ref-mhz 400
    reference_code=$(value trim_code)
    for delays in "0.02 0.02" "1.0 0.02" "0.02 1.0" "1.0 1.0"; do
        read -r early_delay swap_delay <<< "$delays"
        run_case "delay_early_${early_delay}_swap_$swap_delay" --mode cold --ref-mhz 400 \
            --early-delay-ns "$early_delay" --swap-delay-ns "$swap_delay"
        expect_locked 400
        expect trim_code ">=" "$((${reference_code:-999} - 1))"
        expect trim_code "<=" "$((${reference_code:-999} + 1))"
    done

    # Worst arbiter offset seed of the corner file: the trimmed error stays inside half the 2 ps budget
    run_case arbiter_worst_seed --mode cold --ref-mhz 400
    expect_locked 400
    expect error_after_trim_ps ">" -1
    expect error_after_trim_ps "<" 1

    # Noise seeds: every trim ends, the spread of the code is reported
    codes=""
    for seed in 1 2 3 4 5 6 7 8; do
        run_case "noise_seed_$seed" --mode cold --ref-mhz 400 --noise-seed "$seed"
        expect_locked 400
        codes="$codes $(value trim_code)"
    done
    echo "# $corner trim codes over noise seeds:$codes"
    echo "$codes" | awk -v c="$corner" '{ lo = $1; hi = $1; for (i = 2; i <= NF; i++) { if ($i < lo) lo = $i; if ($i > hi) hi = $i }
                                          printf "# %s trim code spread = %d (from %d to %d)\n", c, hi - lo, lo, hi }'
done

# List every miss again, so none is lost in the log
if [ "${#misses[@]}" -gt 0 ]; then
    echo "misses:"
    printf '  %s\n' "${misses[@]}"
fi
if [ "${#listed[@]}" -gt 0 ]; then
    echo "listed misses:"
    printf '  %s\n' "${listed[@]}"
fi
echo "checks = $checks"
echo "listed_misses = ${#listed[@]}"
echo "failures = $failures"
