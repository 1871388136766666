#!/usr/bin/env bash
# Loop model and transistor loop bench
source benches/common.sh
source benches/ring_table.sh
source benches/characterise.sh
source benches/lock_point.sh
source benches/closing.sh
need_signoff

mode=${1:-loop}
case $mode in
    model | loop) ;;
    *) fail "usage: benches/loop.sh model|loop" ;;
esac
run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
write_spiceinit "$run"
model_bin="$root/build/model/bin"
for program in model jitter agreement spur; do
    [ -x "$model_bin/$program" ] || fail "loop model not built ($model_bin/$program; make all)"
done

# Measure the blocks at this corner into the model's parameters
# The reference path's noise feeds only the jitter estimate, whose row is at tt, so it is measured
# there by the model bench alone, to save two CPU-minutes a run elsewhere.
if [ "$mode" = model ] && [ "$SIGNOFF_CORNER" = tt ]; then
    char_with_reference_noise=yes
fi
characterise "$run/blocks" "$run/params.txt"

# Run the model over references, the target's place in its band, starting phases and noise seeds
echo "# loop model at $SIGNOFF_CORNER, from the parameters of this run"
# A run that did not lock or trim leaves its figure out, so that its row fails.
status=0
"$model_bin/model" --mode summary --params "$run/params.txt" > "$run/summary.txt" 2> "$run/summary.err" || status=$?
if [ "$status" = 1 ]; then
    sed 's/^/# model: /' "$run/summary.err"
    echo "# some of the model's cold starts did not lock or trim; their figures are not printed"
elif [ "$status" != 0 ]; then
    fail "the loop model did not run: $(cat "$run/summary.err")"
fi
grep '^# ' "$run/summary.txt" | grep -v '^# bandwidth at' || true
grep -E '^(lock_us|trim_us|bandwidth_mhz|trim_code|trim_band|trim_code_spread|g_lock|error_after_trim_ps) = ' "$run/summary.txt" || true
# Without a loop gain from the cold starts the jitter has no estimate, and the other figures stand
# as printed, so that a fault that stops the cold starts still fails its own row
if ! grep -q '^g_lock = ' "$run/summary.txt"; then
    echo "# no loop gain from the cold starts, so the jitter is not estimated"
    [ "$mode" = loop ] && fail "the transistor runs need the model's trim code and loop gain"
    exit 0
fi
g_lock=$(figure g_lock "$run/summary.txt")

# Estimate the jitter from the ring's sensitivity and the device noise
"$model_bin/jitter" --params "$run/params.txt" --gain "$g_lock" --ref-hz 400e6 --table "$run/phase_noise.txt" \
    > "$run/jitter.txt" || fail "no jitter estimate (see $run/jitter.txt)"
cat "$run/jitter.txt"
[ "$mode" = loop ] || exit 0
trim_code=$(figure trim_code "$run/summary.txt")
band=$(figure trim_band "$run/summary.txt")

# Transistor runs of the two-run form, in the band where the model trimmed at 400 MHz
# The runs last tens of nanoseconds, against the hundreds that the band plates take to settle
# from the levels the characterisation starts them at, so the plates start settled and the lock
# point is fitted again with them.
band_fit "$run/lock" "$band" 6.4
read -r band vctrl_lock period_slope < "$run/lock/lock_point.txt"
RING_PLATES=$(plate_levels "$run/plates" "$band" "$vctrl_lock")
export RING_PLATES
echo "# band plates start at ${RING_PLATES:-the levels of their nodes} V"
band_fit "$run/settled" "$band" 6.4
read -r band vctrl_lock period_slope < "$run/settled/lock_point.txt"
ref_period=2.5e-9
lock_window_ps=8
edge_error_ps=${LOOP_EDGE_ERROR_PS:--9}
step_ps=10
print_step=${LOOP_PRINT_STEP:-5p}

# Take a 2 ps step. Against 1 ps it moves a free-running ring period by 0.07 ps and the first
# injected error by 0.01 ps; at 3 ps the period moves by 0.17 ps, and at 5 ps the dividers start
# wrongly. LOOP_RUNS picks the runs after the first window, as a fault run needs only the edge.
# The untrimmed run, whose row has no limit, is made at tt alone to keep CI within its CPU budget.
max_step=${LOOP_MAX_STEP:-2p}
if [ "$SIGNOFF_CORNER" = tt ]; then
    runs=${LOOP_RUNS:-edge trimmed untrimmed closing}
else
    runs=${LOOP_RUNS:-edge trimmed closing}
fi
feedback_net=xtop.xring.feedback
inject_net=xtop.xring.inject
natural_net=xtop.xring.natural
echo "# transistor runs: band $band, lock at $vctrl_lock V, dT/dV $period_slope s/V, trim code $trim_code, step $max_step"
cpu_start=$(cpu_seconds)

# Take the pump's and the bias's operating point at the lock point, as initial conditions
cat > "$run/pump_op.sp" <<DECK
Charge pump operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Xcp up upb dn dnb 0 0 0 0 0 0 0 0 0 0 vdd vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vdd 0 charge_pump
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vctrl vctrl 0 $vctrl_lock
.control
op
print all > pump_op.txt
echo deck_complete
.endc
.end
DECK
run_deck "$run" pump_op.sp
pump_ic=$(awk '$1 ~ /^xcp\./ && $2 == "=" { printf ".ic v(xtop.%s)=%s\n", $1, $3 }' "$run/pump_op.txt")
[ -n "$pump_ic" ] || fail "no pump operating point in $run/pump_op.txt"

# Start the bias at its operating point too, because the pump's replica amplifier takes over
# 100 ns to recover from a reference current that starts at zero. ibias_cml is left to the
# divider's own diode, which differs from the one in the deck above.
bias_ic=$(awk '($1 ~ /^xbias\./ || $1 == "ibias_cp" || $1 == "ibias_ring" || $1 ~ /^v(mid|ref_hi|ref_lo)$/) && $2 == "=" {
        printf ".ic v(xtop.%s)=%s\n", $1, $3 }' "$run/pump_op.txt")
[ "$(echo "$bias_ic" | grep -c .)" -ge 6 ] || fail "no bias operating point in $run/pump_op.txt"
pump_ic="$pump_ic
$bias_ic"

# Time the reference through the injection stage, with the reference selected
# The deck starts the bias at its operating point, because from zero the bias diode's node stalls
# the first time step at ff_cold, and the ring's own operating point does not converge there. The
# release latch is held clear, so the stage stays on the reference after its edge, and the mux
# output starts high, as the ring leaves it before a window.
cat > "$run/reference.sp" <<DECK
Reference path delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=trap
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl b3 b2 b1 b0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd 0 ring
Vref ref_src 0 pulse(0 {vdd} 100p 20p 20p 400p 1n)
Rref ref_src ref 100
$(for net in sel_gate ckp ckn inj_edge nat_edge sel_pd; do echo "Cload_$net $net 0 1f"; done)
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Vsel sel_src 0 {vdd}
Rsel sel_src sel 1k
Vclear xring.done_bar 0 dc {vdd}
Vctrl vctrl 0 $vctrl_lock
$(band_sources "$band" | sed 's/band\([0-3]\)/b\1/g')
.ic v(vdd)={vdd} v(xring.inject)={vdd}
$(echo "$bias_ic" | sed 's/v(xtop\./v(/')
$(reference_delay_control)
.end
DECK
run_deck "$run" reference.sp
reference_delay=$(figure reference_to_inject "$run/reference.log")

# Write a loop deck: its name, stop, reference PWL, trim code, VCTRL start, saved vectors, and
# the lines that run it (by default one transient to the stop). A caller may set deck_injection,
# the level that inj_en and count_i start at, deck_pump, that of pump_en, and deck_lines, lines
# added before the control section.
deck_injection="{vdd}"
deck_pump="{vdd}"
deck_lines=""
loop_deck() {
    local deck=$1 stop=$2 reference=$3 code=$4 vctrl_start=$5 outputs=$6 bit level
    local analysis=${7:-"tran $print_step $stop 0 $max_step uic"}
    cat > "$run/$deck" <<DECK
Seiquad transistor loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/blocks/mdll_top.sp
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}
Xtop ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold acq_up acq_dn pump_en inj_en count_i swap sel_code3 sel_code2 sel_code1 sel_code0
+ i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd 0
+ mdll_top miller_wire={miller_wire}

* outputs loaded as in the PHY and the logic
$(for net in i ib q qb fb_clk; do echo "Cload_$net $net 0 2f"; done)
$(for net in div_state1 div_state0 early wide vhi vlo; do echo "Cload_$net $net 0 1f"; done)

* reference through its source impedance
Vref ref_src 0 pwl($reference)
Rref ref_src ref 100

* logic inputs: band $band, trim $code, loop closed, injection and pump on, select code 0
$(band_sources "$band")
$(for bit in 6 5 4 3 2 1 0; do
    if (( (code & 127) >> bit & 1 )); then level="{vdd}"; else level=0; fi
    echo "Vtrim$bit trim${bit}_src 0 dc $level"
    echo "Rtrim$bit trim${bit}_src trim$bit 1k"
done)
$(for net in hold acq_up acq_dn swap sel_code3 sel_code2 sel_code1 sel_code0; do
    echo "V$net ${net}_src 0 dc 0"
    echo "R$net ${net}_src $net 1k"
done)
Vinj inj_src 0 dc $deck_injection
Rinj inj_src inj_en 1k
Vcount count_src 0 dc $deck_injection
Rcount count_src count_i 1k
Vpump pump_src 0 dc $deck_pump
Rpump pump_src pump_en 1k

* Start the supply at its level, because with uic an unlisted node starts at zero and the
* supply's first step would couple into every capacitor to vdd.
.ic v(vdd)={vdd} v(xtop.vctrl)=$vctrl_start
$pump_ic
$(ring_start xtop.xring.)

* Start the coupled clock and buffer nodes at their operating points, slightly off
* balance, because they would take about 10 ns to charge from zero and an uneven
* start skews I against Q until then.
.ic v(xtop.xcml.ckbias)={0.6*vdd} v(xtop.xcml.ckpi)={0.6*vdd+0.015} v(xtop.xcml.ckni)={0.6*vdd-0.015}
.ic v(xtop.m_p)={0.65*vdd+0.015} v(xtop.m_n)={0.65*vdd-0.015} v(xtop.ip)={vdd-0.14} v(xtop.in)={vdd-0.16}
.ic v(xtop.qp)={vdd-0.14} v(xtop.qn)={vdd-0.16}
.ic v(xtop.xbuf.ai)={vdd/2+0.01} v(xtop.xbuf.aib)={vdd/2-0.01} v(xtop.xbuf.aq)={vdd/2+0.01} v(xtop.xbuf.aqb)={vdd/2-0.01}
.ic v(xtop.xbuf.bi)={vdd/2} v(xtop.xbuf.bib)={vdd/2} v(xtop.xbuf.bq)={vdd/2} v(xtop.xbuf.bqb)={vdd/2}
$deck_lines
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
$analysis
wrdata $outputs
echo deck_complete
.endc
.end
DECK
}

# Place the first reference edge so that it leads the natural edge of the first select window
# after 0.8 ns by an error. Every run starts with REF held low up to that window, so the runs are
# alike up to the reference's first edge. One run with REF held low finds the window and its
# natural edge. Each loop run then takes a short run up to its first window with the reference
# edge in place, and moves that edge by what the window shows, because the reference edge
# itself couples into the ring and the injection stage times it differently from the
# reference deck.
# first_edge_for NAME ERROR_S CODE VCTRL_V
first_edge_for() {
    local name=$1 error=$2 code=$3 vctrl_start=$4 guess stop miss pass previous_guess previous_miss

    # Guess the edge from the ring period at this VCTRL
    guess=$(awk -v s="$period_slope" -v v="$vctrl_start" -v r="$reference_delay" -v e="$error" \
        -v t="$window_natural" -v w="$window_vctrl" 'BEGIN { printf "%.6e", t + t / 156.25e-12 * s * (v - w) - r - e }')

    # Take the first window with the edge in place, move the edge by the miss and repeat once.
    # Above about 10 ps the reference meets SEL still opening, so the window moves by more than
    # the edge, and the second pass takes the slope from the first.
    for pass in 1 2; do
        stop=$(awk -v t="$guess" 'BEGIN { printf "%.5e", t + 0.25e-9 }')
        loop_deck "${name}_align$pass.sp" "$stop" "$(reference_pwl "$guess" 0 99 0)" "$code" "$vctrl_start" \
            "${name}_align$pass.txt v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd)"
        run_transient "$run" "${name}_align$pass.sp" "${name}_align$pass.txt" "$stop"
        "$bin/injected_error" --wave "$run/${name}_align$pass.txt" --inj "v(xtop.inj_edge)" --nat "v(xtop.nat_edge)" \
            --window "v(xtop.sel_pd)" --threshold "$half" \
            --from "$(awk -v t="$guess" 'BEGIN { printf "%.5e", t - 0.2e-9 }')" > "$run/${name}_align$pass.fig" \
            || fail "no injected error in ${name}_align$pass"
        miss=$(figure first_error_ps "$run/${name}_align$pass.fig")
        echo "# $name: the first window with the reference edge at $guess s shows $miss ps" >&2
        if [ "$pass" = 1 ]; then
            previous_guess=$guess
            previous_miss=$miss
            guess=$(awk -v t="$guess" -v m="$miss" -v e="$error" 'BEGIN { printf "%.6e", t + m * 1e-12 - e }')
        fi
    done
    awk -v t1="$previous_guess" -v m1="$previous_miss" -v t2="$guess" -v m2="$miss" -v e="$error" 'BEGIN {
        a = t2 != t1 ? (m2 - m1) * 1e-12 / (t2 - t1) : -1; if (!(a < -0.3 && a > -3)) a = -1
        printf "%.6e", t2 - (m2 * 1e-12 - e) / a }'
}

# Write a reference from the first edge, delaying its edges from the step cycle on by the step
# and counting the first window's cycle as 0
# reference_pwl FIRST_EDGE_S CYCLES STEP_CYCLE STEP_S
reference_pwl() {
    local first=$1 count=$2 step_cycle=$3 step=$4
    awk -v t0="$first" -v p="$ref_period" -v n="$count" -v v="$vdd" -v k0="$step_cycle" -v s="$step" \
        'BEGIN { printf "0 0"; for (k = 0; k <= n; k++) { t = t0 + k * p + (k >= k0 ? s : 0);
                 printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t - 10e-12, t + 10e-12, v, t + p / 2 - 10e-12, v, t + p / 2 + 10e-12 } }'
}

# Run a closed loop on transistors and list its injected errors. CYCLES held:N runs until ten
# cycles are held, as the logic counts lock, or N cycles have run.
# loop_run NAME ERROR_S CODE VCTRL_V CYCLES STEP_CYCLE STEP_S
loop_run() {
    local name=$1 error=$2 code=$3 vctrl_start=$4 count=$5 step_cycle=$6 step=$7 reference stop start analysis=""
    first_edge=$(first_edge_for "$name" "$error" "$code" "$vctrl_start")
    if [[ $count == held:* ]]; then
        count=${count#held:}
        analysis=$(held_stop_control "$first_edge" "$count" 10 "$lock_window_ps" "$print_step" "$max_step")
    fi
    reference=$(reference_pwl "$first_edge" "$count" "$step_cycle" "$step")
    stop=$(awk -v t0="$first_edge" -v p="$ref_period" -v n="$count" 'BEGIN { printf "%.5e", t0 + (n - 0.4) * p }')
    loop_deck "$name.sp" "$stop" "$reference" "$code" "$vctrl_start" \
        "$name.txt v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(wide) v(ref) v(xtop.ckp) v(xtop.vctrl) i(Vdd)" \
        "$analysis"
    start=$(cpu_seconds)
    if [ -n "$analysis" ]; then
        run_deck "$run" "$name.sp"
        check_finished "$run" "$name.sp"
        count=$(grep -c '^check cycle' "$run/$name.log")
        (( count > 0 )) || fail "$name.sp checked no cycle (see $run/$name.log)"
    else
        run_transient "$run" "$name.sp" "$name.txt" "$stop"
    fi
    echo "# $name: $count reference cycles from $error s at VCTRL $vctrl_start V, trim $code," \
        "$(awk -v a="$start" -v b="$(cpu_seconds)" 'BEGIN { printf "%.0f", b - a }') s of CPU"
    "$bin/injected_error" --wave "$run/$name.txt" --inj "v(xtop.inj_edge)" --nat "v(xtop.nat_edge)" \
        --window "v(xtop.sel_pd)" --wide "v(wide)" --threshold "$half" --list "$run/$name.errors" \
        --from "$(awk -v t="$first_edge" 'BEGIN { printf "%.5e", t - 0.2e-9 }')" > "$run/$name.fig" \
        || fail "no injected errors in $name"
    sed 's/^/#   /' "$run/$name.errors"
}

# Find the first select window after 0.8 ns and its natural edge with REF held low, and the
# VCTRL drift before it from the start-up of the windows and the pump. At ss_hot the dividers
# start with a window at 0.9 ns, which a start after 1 ns passed over at 2.5 ns of every run's
# cost; the bias and pump start at their operating point, so the earlier window is like the rest.
window_run() {
    local stop=3.8e-9
    loop_deck window.sp "$stop" "0 0 $stop 0" "$trim_code" "$vctrl_lock" \
        "window.txt v(xtop.sel) v($feedback_net) v($inject_net) v($natural_net) v(xtop.vctrl)"
    run_transient "$run" window.sp window.txt "$stop"
    "$bin/window_edge" --wave "$run/window.txt" --sel "v(xtop.sel)" --feedback "v($feedback_net)" \
        --inject "v($inject_net)" --natural "v($natural_net)" --threshold "$half" --from 0.8e-9 \
        > "$run/window.fig" || fail "no select window with a natural edge in window.sp"
    window_natural=$(figure natural_edge_ns "$run/window.fig" | awk '{ printf "%.6e", $1 * 1e-9 }')
    window_vctrl=$vctrl_lock
    vctrl_drift=$(awk -v t="$(figure sel_rise_ns "$run/window.fig")" -v v="$vctrl_lock" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(xtop.vctrl)") c = i; next }
        $1 < t * 1e-9 - 0.1e-9 { d = $c - v } END { if (d == "") exit 1; printf "%.6f", d }' "$run/window.txt") \
        || fail "no VCTRL before the first window in window.txt"
    echo "# first window: natural edge at $window_natural s, $(figure skipped_windows "$run/window.fig") empty windows" \
        "passed over, feedback to injection stage $(figure stage_delay_ps "$run/window.fig") ps, VCTRL drift" \
        "$vctrl_drift V before it"
}

# Preset VCTRL where the ring, left to itself, would hold the given error from cycle to cycle.
# After an injected edge with error e the ring's later edges move by the shift s(e) of the
# characterisation's table, so the ring holds e where its free-running error over 16 periods
# is e - s(e).
vctrl_for() {
    awk -v v0="$vctrl_lock" -v d="$vctrl_drift" -v s="$period_slope" -v e="$1" '
        $1 == "injection_shift" { n++; x[n] = $2; y[n] = $3 }
        END {
            if (n < 2) exit 1
            shift = e <= x[1] ? y[1] : y[n]
            for (i = 1; i < n; i++) if (e >= x[i] && e <= x[i + 1]) shift = y[i] + (y[i + 1] - y[i]) * (e - x[i]) / (x[i + 1] - x[i])
            printf "%.5f", v0 + (e - shift) / (16 * s) - d }' "$run/params.txt" \
        || fail "no injection_shift table in $run/params.txt"
}

window_run

# Find the settled error at a trim code from the model, started at lock
settled_error() {
    local code=$1 out=$run/settled_$1.txt
    "$model_bin/model" --mode step --params "$run/params.txt" --band "$band" --trim "$code" --noise off \
        --step-ps 0 --step-cycle 1 --cycles 40 --out "$out" > "$out.fig" || fail "the model did not settle at trim $code"
    awk 'NR > 1 { e = $3 } END { if (e == "" || e == "none") exit 1; printf "%.4e", e * 1e-12 }' "$out" \
        || fail "no settled error in $out"
}

# Run at the lock window's edge with the model's trim code
# The run starts with the reference edge behind the natural one. Every window lifts VCTRL by
# about 1 mV with no pump current at all, which pulls a positive error down as a pump would, so
# a dead pump showed 76% correction from +9 ps and -94% from -9 ps. At tt the errors also
# alternate from cycle to cycle above +8 ps and not below -8 ps. The run goes on until it has
# held lock for 10 cycles, as the logic counts it, or has run 20 cycles.
if [[ " $runs " == *" edge "* ]]; then
    edge=$(awk -v e="$edge_error_ps" 'BEGIN { printf "%.4e", e * 1e-12 }')
    preset=$(vctrl_for "$edge")
    loop_run edge "$edge" "$trim_code" "$preset" held:20 99 0
    "$bin/correction" --errors "$run/edge.errors" --cycles 10 | tee "$run/edge.correction"
    "$bin/held_cycles" --errors "$run/edge.errors" --lock-ps "$lock_window_ps"
    "$bin/period_spread" --wave "$run/edge.txt" --clock "v(xtop.ckp)" --ref "v(ref)" --threshold "$half" \
        --ref-offset 78e-12 --from 0 --to 1 --expect 16 > "$run/edge.spread" || fail "no ring periods counted in the edge run"
    grep '^#' "$run/edge.spread" || true
    echo "miscounted_cycles = $(figure miscounted_cycles "$run/edge.spread")"
fi

# Take VCTRL's offset in the closed loop into the settled runs' presets
# The select windows and REF's high halves slow the ring in the loop against the period table's
# free-running ring, so at tt a run preset from the table alone moved by 2.75 ps in its first
# cycle and needed five more to settle (trimmed run at commit 1726e86). Two cycles from the
# trimmed start give that move, and the trimmed and untrimmed presets take it out as a further
# drift. The edge run keeps the table's preset, so that a fault that moves VCTRL still shows there.
if [[ " $runs " == *" trimmed "* || " $runs " == *" untrimmed "* ]]; then
    offset_error=$(settled_error "$trim_code")
    loop_run offset "$offset_error" "$trim_code" "$(vctrl_for "$offset_error")" 2 99 0
    vctrl_drift=$(awk -v d="$vctrl_drift" -v s="$period_slope" 'NR > 1 && $3 != "missing" { n++; e[n] = $3 }
        END { if (n < 2) exit 1; printf "%.6f", d + (e[2] - e[1]) * 1e-12 / (16 * s) }' "$run/offset.errors") \
        || fail "no two injected errors in $run/offset.errors"
    echo "# closed loop: VCTRL drift $vctrl_drift V with the first cycle's move"
fi

# Judge reference periods FIRST to LAST settled when the injected errors of windows FIRST to LAST + 1
# lie within 0.5 ps of their mean. Each period ends 78 ps after a reference edge, so it holds the
# injected cycle of the next window.
# settled NAME FIRST LAST
settled() {
    awk -v t0="$first_edge" -v p="$ref_period" -v a="$2" -v b="$3" \
        'NR > 1 && $2 * 1e-9 >= t0 + (a - 0.5) * p && $2 * 1e-9 < t0 + (b + 1.5) * p {
            if ($3 == "missing") exit 1; n++; e[n] = $3; s += $3 }
        END { if (n < b - a + 2) exit 1; m = s / n; for (i = 1; i <= n; i++) if (e[i] - m > 0.5 || m - e[i] > 0.5) exit 1 }' \
        "$run/$1.errors"
}

# Run the trimmed loop from its settled point, with a reference phase step at cycle 6
# Periods 2 to 4 are taken as the settled ones, which leaves two cycles for a start that the
# injection stage's transfer turns into an alternating error. The run goes on to the step's
# eighth cycle, where its error must have settled.
if [[ " $runs " == *" trimmed "* ]]; then
    trimmed_error=$(settled_error "$trim_code")
    step_cycle=6
    preset=$(vctrl_for "$trimmed_error")
    loop_run trimmed "$trimmed_error" "$trim_code" "$preset" $((step_cycle + 8)) "$step_cycle" \
        "$(awk -v s="$step_ps" 'BEGIN { printf "%.4e", s * 1e-12 }')"
    "$bin/step_response" --errors "$run/trimmed.errors" --step-cycle $((step_cycle + 1)) --settle-cycle 8 --clear-cycle 3 \
        || echo "# no step response from $run/trimmed.errors, so its rows have no figure"
    settled_from=$(awk -v t="$first_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 1.5 * p }')
    settled_to=$(awk -v t="$first_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 4.5 * p }')
    if settled trimmed 2 4; then
        "$bin/period_spread" --wave "$run/trimmed.txt" --clock "v(xtop.ckp)" --ref "v(ref)" --threshold "$half" \
            --ref-offset 78e-12 --from "$settled_from" --to "$settled_to" --expect 16 --list "$run/trimmed.periods" \
            > "$run/trimmed.spread" || fail "no settled ring periods in the trimmed run"
        grep '^#' "$run/trimmed.spread" || true
        echo "period_error_pp_ps = $(figure period_error_pp_ps "$run/trimmed.spread")"
        awk 'NR == 1 { print "reference start_ns ring period_s"; next } { printf "%s %s %s %.6e\n", $1, $2, $3, $4 * 1e-12 }' \
            "$run/trimmed.periods" > "$run/trimmed.periods_s"
        "$model_bin/spur" --periods "$run/trimmed.periods_s" | grep -v '^#' || fail "no spur from the trimmed run"
    else
        echo "# the trimmed run was not settled before its phase step (windows 2 to 5 of $run/trimmed.errors);" \
            "its period error and spur are not printed"
        "$bin/period_spread" --wave "$run/trimmed.txt" --clock "v(xtop.ckp)" --ref "v(ref)" --threshold "$half" \
            --ref-offset 78e-12 --from "$settled_from" --to "$settled_to" > "$run/trimmed.spread" \
            && echo "# spread over periods 2 to 4, not settled: $(figure period_error_pp_ps "$run/trimmed.spread") ps"
    fi

    # Take the supply power over the same periods, settled or not
    "$bin/power" --wave "$run/trimmed.txt" --current "i(Vdd)" --vdd "$vdd" --from "$settled_from" --to "$settled_to"

    # Compare the model's response to the same phase step, VCTRL sampled at each falling edge of REF
    awk -v t0="$first_edge" -v p="$ref_period" -v k0="$step_cycle" -v s="$step_ps" '
        BEGIN { print "cycle vctrl_v" }
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(xtop.vctrl)") c = i; next }
        n < 12 && $1 >= t0 + (n + 0.5) * p + (n >= k0 ? s * 1e-12 : 0) { printf "%d %s\n", n, $c; n++ }' \
        "$run/trimmed.txt" > "$run/trimmed.vctrl"
    "$model_bin/model" --mode step --params "$run/params.txt" --band "$band" --trim "$trim_code" --noise off \
        --start-error-ps "$(awk -v e="$trimmed_error" 'BEGIN { printf "%.4f", e * 1e12 }')" --step-ps "$step_ps" \
        --step-cycle "$step_cycle" --cycles 12 --out "$run/model_step.txt" > "$run/model_step.fig" || fail "no model step response"
    "$model_bin/agreement" --transistor "$run/trimmed.vctrl" --model "$run/model_step.txt" --step-cycle "$step_cycle"
fi

# Run the untrimmed loop from its own settled point, its periods 2 and 3 judged as above
if [[ " $runs " == *" untrimmed "* ]]; then
    untrimmed_error=$(settled_error 0)
    preset=$(vctrl_for "$untrimmed_error")
    loop_run untrimmed "$untrimmed_error" 0 "$preset" 5 99 0
    settled untrimmed 2 3 || echo "# the untrimmed run was not settled in windows 2 to 4 of $run/untrimmed.errors"
    untrimmed_from=$(awk -v t="$first_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 1.5 * p }')
    untrimmed_to=$(awk -v t="$first_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 3.5 * p }')
    "$bin/period_spread" --wave "$run/untrimmed.txt" --clock "v(xtop.ckp)" --ref "v(ref)" --threshold "$half" \
        --ref-offset 78e-12 --from "$untrimmed_from" --to "$untrimmed_to" > "$run/untrimmed.spread" \
        || fail "no ring periods in the untrimmed run"
    grep '^#' "$run/untrimmed.spread" || true
    echo "period_error_untrimmed_pp_ps = $(figure period_error_pp_ps "$run/untrimmed.spread")"
fi
# Close the loop from the divider pins, as the sequencer does
if [[ " $runs " == *" closing "* ]]; then
    closing_runs
fi
echo "loop_band = $band"
echo "vctrl_lock_v = $vctrl_lock"
echo "# transistor runs took $(awk -v a="$cpu_start" -v b="$(cpu_seconds)" 'BEGIN { printf "%.0f", b - a }') s of CPU"
