# Closing runs of the transistor loop
# Sourced by loop.sh, whose lock point, operating points and loop_deck they use. Each run starts
# the ring at the lock point with injection off and the counter on the prescaler, and closes the
# loop from the divider pins as the sequencer's CLOSE and LOCK states do it: count_i rises, two
# reference cycles later div_state, I and Q are read at a REF rise, sel_code is written two cycles
# after that and inj_en two cycles later again, and pump_en rises 12 cycles after inj_en.

# Cases: a first closing from each of the prescaler's four states at power-up, and a retry after
# injection histories that start a ring period apart and end together, which leave the prescaler
# in each of its four phases against I. CI runs one case a corner, alternating the kind.
closing_all_cases="first0 first1 first2 first3 retry0 retry1 retry2 retry3"
case $SIGNOFF_CORNER in
    tt) closing_default_cases="retry1" ;;
    ss_hot) closing_default_cases="first1" ;;
    *) closing_default_cases="first0" ;;
esac
closing_cycles=${CLOSING_CYCLES:-12}
closing_pull=12
closing_fraction=0.75

# Take a 3 ps step, which moves a ring period by about 0.2 ps, against the 8 ps of the lock window
closing_print_step=5p
closing_max_step=3p

closing_vectors="v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(wide) v(ref) v(xtop.xring.ref_in)"
closing_vectors+=" v(xtop.xring.sel_ref) v(i) v(q) v(div_state1) v(div_state0) v(inj_en) v(pump_en)"
closing_vectors+=" v(xtop.vctrl)"

closing_level() {
    if [ "$1" = 1 ]; then echo "{vdd}"; else echo 0; fi
}

# Print the initial conditions that start the prescaler's Johnson pair in state 0 to 3
# The pair steps (xpa, xpb) through 00, 10, 11, 01, and each state starts a ring period later
# against I. Every dynamic node of both flops is set, or the first clock edge overwrites them.
closing_prescaler_ic() {
    local a b
    case $1 in
        0) a=0 b=0 ;;
        1) a=1 b=0 ;;
        2) a=1 b=1 ;;
        3) a=0 b=1 ;;
        *) fail "no prescaler state $1" ;;
    esac
    echo ".ic v(xtop.xtspc.xpa)=$(closing_level $a) v(xtop.xtspc.fpax)=$(closing_level $a)" \
        "v(xtop.xtspc.fpay)=$(closing_level $((1 - a))) v(xtop.xtspc.pre0b)=$(closing_level $((1 - a)))"
    echo ".ic v(xtop.xtspc.xpb)=$(closing_level $b) v(xtop.xtspc.fpbx)=$(closing_level $b)" \
        "v(xtop.xtspc.fpby)=$(closing_level $((1 - b))) v(xtop.xtspc.pre1b)=$(closing_level $((1 - b)))" \
        "v(xtop.xtspc.pre1)=$(closing_level $b)"
}

# Place the first REF edge so that the logic samples the pins a set fraction into I/Q quadrant 1
# A short run with injection off and REF low gives I's rising edges, which every case repeats up
# to its first REF edge. The edge comes after 2.5 ns, past a retry's injection history.
closing_reference_start() {
    local stop=2.2e-9
    deck_injection=0 deck_pump=0 loop_deck closing_phase.sp "$stop" "0 0 $stop 0" 0 "$vctrl_lock" "closing_phase.txt v(i)"
    run_transient "$run" closing_phase.sp closing_phase.txt "$stop"
    awk -v half="$half" -v f="$closing_fraction" -v ring="$(awk -v p="$ref_period" 'BEGIN { print p / 16 }')" '
        NR == 1 { next }
        rows && last < half && $2 >= half && $1 > 1e-9 && !rise { rise = last_t + (half - last) * ($1 - last_t) / ($2 - last) }
        { rows++; last = $2; last_t = $1 }
        END {
            if (!rise) exit 1
            t = rise + (1 + f) * ring; while (t < 2.5e-9) t += 4 * ring
            printf "%.6e", t }' "$run/closing_phase.txt" || fail "no rise of I after 1 ns in closing_phase.txt"
}

# Print where the divider's state pins step against I's rises, in ring periods from 0 to 4, as a
# circular mean over the steps between two times
# closing_prescaler_steps WAVE FROM TO
closing_prescaler_steps() {
    awk -v half="$half" -v from="$2" -v to="$3" -v ring="$(awk -v p="$ref_period" 'BEGIN { print p / 16 }')" \
        -v pi=3.141592653589793 '
        function cross(c) { return last_t + (half - last[c]) * ($1 - last_t) / ($c - last[c]) }
        function step(c,    x) { if ((last[c] - half) * ($c - half) < 0) { x = (cross(c) - rise) / ring * pi / 2
                                                                  sx += cos(x); sy += sin(x); n++ } }
        NR == 1 { for (c = 1; c <= NF; c++) column[$c] = c; i = column["v(i)"]
                  s1 = column["v(div_state1)"]; s0 = column["v(div_state0)"]; if (!i || !s1 || !s0) exit 1; next }
        rows && last[i] < half && $i >= half { rise = cross(i) }
        rows && rise && $1 > from && $1 < to { step(s1); step(s0) }
        { rows++; last[i] = $i; last[s1] = $s1; last[s0] = $s0; last_t = $1 }
        END { if (!n) { printf "none"; exit }
              x = atan2(sy, sx) * 2 / pi; if (x < 0) x += 4; printf "%.2f", x }' "$1"
}

# Print the start of a retry's injection history, a ring period later from state to state, so
# that the prescaler has counted that many more ring edges when injection stops it
# closing_history_start STATE
closing_history_start() {
    awk -v j="$1" -v p="$ref_period" 'BEGIN { printf "%.6e", 0.2e-9 + j * p / 16 }'
}
closing_history_end=2.2e-9

# Print the control lines of a closing: the history, the switch to I, the sample and the writes,
# then the run on
# REFERENCE_START SAMPLE_EDGE OFFSET HISTORY STATE STOP
closing_control() {
    local start=$1 sample_edge=$2 offset=$3 history=$4 state=$5 stop=$6 sample switch write enable pump bit
    sample=$(awk -v t="$start" -v k="$sample_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + k * p }')
    switch=$(awk -v t="$sample" -v p="$ref_period" 'BEGIN { printf "%.6e", t - 2 * p + 50e-12 }')
    write=$(awk -v t="$sample" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 2 * p + 50e-12 }')
    enable=$(awk -v t="$sample" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 4 * p + 50e-12 }')
    pump=$(awk -v t="$enable" -v n="$closing_pull" -v p="$ref_period" 'BEGIN { printf "%.6e", t + n * p }')
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=12"
    echo "option klu"

    # A closing that timed out leaves injection on and the counter on I until the acquisition
    # starts again. The pump stays off here, so that VCTRL keeps its preset, as the acquisition
    # before the retry would bring it back.
    if [ "$history" = retry ]; then
        echo "stop when time > $(closing_history_start "$state")"
        echo "tran $closing_print_step $stop 0 $closing_max_step uic"
        echo "alter Vinj dc = $vdd"
        echo "alter Vcount dc = $vdd"
        echo "delete all"
        echo "stop when time > $closing_history_end"
        echo "resume"
        echo "alter Vinj dc = 0"
        echo "alter Vcount dc = 0"
        echo "delete all"
        echo "stop when time > $switch"
        echo "resume"
    else
        echo "stop when time > $switch"
        echo "tran $closing_print_step $stop 0 $closing_max_step uic"
    fi
    echo "alter Vcount dc = $vdd"
    echo "delete all"
    echo "stop when time > $(awk -v t="$sample" 'BEGIN { printf "%.6e", t + 20e-12 }')"
    echo "resume"

    # read the pins at the REF rise and form sel_code as the sequencer does
    cat <<CONTROL
meas tran state1 find v(div_state1) at=$sample
meas tran state0 find v(div_state0) at=$sample
meas tran i_pin find v(i) at=$sample
meas tran q_pin find v(q) at=$sample
let s1 = state1 gt $half
let s0 = state0 gt $half
let ip = i_pin gt $half
let qp = q_pin gt $half
let k = 2 * s1 + s1 * (1 - s0) + (1 - s1) * s0
let m = 2 * (1 - ip) + 1 - ip * (1 - qp) - (1 - ip) * qp
let index = 4 * k + m
let code = index + $offset
let code = code - 16 * floor(code / 16)
echo "closing sample: state \$&k quadrant \$&m index \$&index sel_code \$&code"
CONTROL
    for bit in 0 1 2 3; do
        echo "let c$bit = $vdd * (floor(code / $((1 << bit))) - 2 * floor(code / $((2 << bit))))"
    done
    echo "delete all"
    echo "stop when time > $write"
    echo "resume"
    for bit in 0 1 2 3; do
        echo "alter Vsel_code$bit dc = \$&c$bit"
    done
    echo "delete all"
    echo "stop when time > $enable"
    echo "resume"
    echo "alter Vinj dc = $vdd"
    echo "delete all"
    echo "stop when time > $pump"
    echo "resume"
    echo "alter Vpump dc = $vdd"
    echo "delete all"
    echo "resume"
}

# Run one closing case and judge its first window and its lock
# closing_case NAME
closing_case() {
    local name=$1 history=${1%[0-3]} state=${1: -1} start=$closing_start sample_edge=3 stop from prescaler
    local quiet switch pull_from
    [ "$history" = first ] || [ "$history" = retry ] || fail "no closing case $name"

    # Run on for closing_cycles windows with the pump on, and judge from the first of them, the
    # window of the REF edge after pump_en rose
    stop=$(awk -v t="$start" -v k="$sample_edge" -v q="$closing_pull" -v n="$closing_cycles" -v p="$ref_period" \
        'BEGIN { printf "%.6e", t + (k + 4 + q + n + 0.4) * p }')
    from=$(awk -v t="$start" -v k="$sample_edge" -v q="$closing_pull" -v p="$ref_period" \
        'BEGIN { printf "%.6e", t + (k + 5 + q) * p - 0.3e-9 }')
    switch=$(awk -v t="$start" -v k="$sample_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + (k - 2) * p }')
    pull_from=$(awk -v t="$start" -v k="$sample_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + (k + 4) * p }')
    prescaler=$state
    [ "$history" = retry ] && prescaler=0
    deck_injection=0 deck_pump=0 deck_lines=$(closing_prescaler_ic "$prescaler") \
        loop_deck "closing_$name.sp" "$stop" \
        "$(reference_pwl "$start" $((sample_edge + 5 + closing_pull + closing_cycles)) 99 0)" \
        0 "$vctrl_lock" "closing_$name.txt $closing_vectors" \
        "$(closing_control "$start" "$sample_edge" "$sel_offset" "$history" "$state" "$stop")"
    run_transient "$run" "closing_$name.sp" "closing_$name.txt" "$stop"
    grep '^closing sample' "$run/closing_$name.log" | sed "s/^/# $name: /"
    quiet=1e-9
    [ "$history" = retry ] && quiet=$(awk -v t="$closing_history_end" 'BEGIN { print t + 1e-9 }')
    echo "# $name: before the counter counts I, its state pins step" \
        "$(closing_prescaler_steps "$run/closing_$name.txt" "$quiet" "$switch") ring periods after I rises"

    # REF in the windows with the pump off, against the first window with the pump on, and the
    # cycles held at the end
    "$bin/reference_capture" --wave "$run/closing_$name.txt" --ref "v(xtop.xring.ref_in)" \
        --enable "v(xtop.xring.sel_ref)" --threshold "$half" --from "$pull_from" --list "$run/closing_$name.pull" \
        > /dev/null || fail "no select windows after inj_en in closing_$name"
    echo "# $name: with the pump off REF $(awk 'NR > 1 && !done { if ($4 == "inside") { printf "was inside from window %d", $1; done = 1 } }
        END { if (!done) printf "was in none of the windows" }' "$run/closing_$name.pull")"
    "$bin/reference_capture" --wave "$run/closing_$name.txt" --ref "v(xtop.xring.ref_in)" \
        --enable "v(xtop.xring.sel_ref)" --threshold "$half" --from "$from" --list "$run/closing_$name.windows" \
        > "$run/closing_$name.capture" || fail "no select windows in closing_$name"
    "$bin/injected_error" --wave "$run/closing_$name.txt" --inj "v(xtop.inj_edge)" --nat "v(xtop.nat_edge)" \
        --window "v(xtop.sel_pd)" --wide "v(wide)" --threshold "$half" --list "$run/closing_$name.errors" \
        --from "$from" > "$run/closing_$name.fig" || fail "no injected errors in closing_$name"
    "$bin/held_cycles" --errors "$run/closing_$name.errors" --lock-ps "$lock_window_ps" > "$run/closing_$name.held" \
        || fail "no held cycles in closing_$name"
    echo "# $name: REF $(grep '^# first window' "$run/closing_$name.capture" | sed 's/.*: REF //') in the first window," \
        "$(figure held_cycles "$run/closing_$name.held") cycles held at the end"
    sed 's/^/#   /' "$run/closing_$name.windows" "$run/closing_$name.errors"
}

# Run the listed cases, CLOSING_JOBS at a time, and print the closings that missed REF and the
# fewest cycles held
closing_runs() {
    local cases=${CLOSING_CASES:-$closing_default_cases} jobs=${CLOSING_JOBS:-1} name missed=0 fewest="" held
    [ "$cases" = all ] && cases=$closing_all_cases
    local cpu_start failed=""
    cpu_start=$(cpu_seconds)
    sel_offset=$(figure sel_offset "$run/params.txt")
    closing_start=$(closing_reference_start)
    echo "# closing: REF from $closing_start s, sampled $closing_fraction of a ring period into quadrant 1"
    for name in $cases; do
        (closing_case "$name") > "$run/closing_$name.out" 2>&1 &
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
    done
    wait
    for name in $cases; do
        cat "$run/closing_$name.out"
        [ -f "$run/closing_$name.held" ] || failed+=" $name"
    done
    [ -z "$failed" ] || fail "closing runs$failed did not finish"
    for name in $cases; do
        missed=$((missed + 1 - $(figure first_inside "$run/closing_$name.capture")))
        held=$(figure held_cycles "$run/closing_$name.held")
        if [ -z "$fewest" ] || [ "$held" -lt "$fewest" ]; then fewest=$held; fi
    done
    echo "# closing runs took $(awk -v a="$cpu_start" -v b="$(cpu_seconds)" 'BEGIN { printf "%.0f", b - a }') s of CPU"
    echo "closing_missed = $missed"
    echo "closing_held_cycles = $fewest"
}
