#!/usr/bin/env bash
# Loop model and transistor loop bench
source benches/common.sh
source benches/ring_table.sh
source benches/characterise.sh
source benches/lock_point.sh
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
characterise "$run/blocks" "$run/params.txt"

# Run the model over references, the target's place in its band, starting phases and noise seeds
echo "# loop model at $SIGNOFF_CORNER, from the parameters of this run"
# A run that did not lock or trim leaves its figure out, so that its row fails.
if ! "$model_bin/model" --mode summary --params "$run/params.txt" > "$run/summary.txt" 2> "$run/summary.err"; then
    sed 's/^/# model: /' "$run/summary.err"
    echo "# some of the model's cold starts did not lock or trim; their figures are not printed"
fi
grep '^# ' "$run/summary.txt" | grep -v '^# bandwidth at' || true
grep -E '^(lock_us|trim_us|bandwidth_mhz|trim_code|trim_band|trim_code_spread|g_lock|error_after_trim_ps) = ' "$run/summary.txt" || true
g_lock=$(figure g_lock "$run/summary.txt")

# Estimate the jitter from the ring's sensitivity and the device noise
"$model_bin/jitter" --params "$run/params.txt" --gain "$g_lock" --ref-hz 400e6 --table "$run/phase_noise.txt" \
    > "$run/jitter.txt" || fail "no jitter estimate (see $run/jitter.txt)"
cat "$run/jitter.txt"
[ "$mode" = loop ] || exit 0
trim_code=$(figure trim_code "$run/summary.txt")
band=$(figure trim_band "$run/summary.txt")

# Transistor runs of the two-run form, in the band where the model trimmed at 400 MHz
band_fit "$run/lock" "$band" 6.4
read -r band vctrl_lock period_slope < "$run/lock/lock_point.txt"
ref_period=2.5e-9
lock_window_ps=8
edge_error_ps=${LOOP_EDGE_ERROR_PS:-9}
step_ps=10
print_step=${LOOP_PRINT_STEP:-5p}
max_step=${LOOP_MAX_STEP:-1p}
feedback_net=xtop.xring.feedback
inject_net=xtop.xring.inject
echo "# transistor runs: band $band, lock at $vctrl_lock V, dT/dV $period_slope s/V, trim code $trim_code"

# Time the reference through the injection stage, with the reference selected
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
Vctrl vctrl 0 $vctrl_lock
$(for bit in 3 2 1 0; do echo "Vb$bit b$bit 0 0"; done)
.control
tran 1p 300p 0 1p uic
let delay = -1
meas tran delay trig v(ref) val=$half rise=1 targ v(xring.inject) val=$half fall=1 td=100p
if delay > 0
  echo "reference_to_inject = \$&delay"
end
echo deck_complete
.endc
.end
DECK
run_deck "$run" reference.sp
reference_delay=$(figure reference_to_inject "$run/reference.log")

# Take the pump's operating point at the lock point, as initial conditions for every node inside it
cat > "$run/pump_op.sp" <<DECK
Charge pump operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Xcp up upb dn dnb 0 0 0 0 0 0 0 0 0 0 vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vdd 0 charge_pump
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

# Write a loop deck: its name, stop, reference PWL, trim code, VCTRL start, saved vectors
loop_deck() {
    local deck=$1 stop=$2 reference=$3 code=$4 vctrl_start=$5 outputs=$6 bit level
    cat > "$run/$deck" <<DECK
Seiquad transistor loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/blocks/mdll_top.sp
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}
Xtop ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold acq_up acq_dn inj_en swap sel_code3 sel_code2 sel_code1 sel_code0
+ i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd 0
+ mdll_top miller_wire={miller_wire}

* outputs loaded as in the PHY and the logic
$(for net in i ib q qb fb_clk; do echo "Cload_$net $net 0 2f"; done)
$(for net in div_state1 div_state0 early wide vhi vlo; do echo "Cload_$net $net 0 1f"; done)

* reference through its source impedance
Vref ref_src 0 pwl($reference)
Rref ref_src ref 100

* logic inputs: band $band, trim $code, loop closed, injection on, select code 0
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
Vinj inj_src 0 dc {vdd}
Rinj inj_src inj_en 1k

* Start the supply at its level, because with uic an unlisted node starts at zero and the
* supply's first step would couple into every capacitor to vdd.
.ic v(vdd)={vdd} v(xtop.vctrl)=$vctrl_start
$pump_ic

* Start the coupled clock and buffer nodes at their operating points, slightly off
* balance, because they would take about 10 ns to charge from zero and an uneven
* start skews I against Q until then.
.ic v(xtop.xcml.ckbias)={0.6*vdd} v(xtop.xcml.ckpi)={0.6*vdd+0.015} v(xtop.xcml.ckni)={0.6*vdd-0.015}
.ic v(xtop.m_p)={0.65*vdd+0.015} v(xtop.m_n)={0.65*vdd-0.015} v(xtop.ip)={vdd-0.14} v(xtop.in)={vdd-0.16}
.ic v(xtop.qp)={vdd-0.14} v(xtop.qn)={vdd-0.16}
.ic v(xtop.xbuf.ai)={vdd/2+0.01} v(xtop.xbuf.aib)={vdd/2-0.01} v(xtop.xbuf.aq)={vdd/2+0.01} v(xtop.xbuf.aqb)={vdd/2-0.01}
.ic v(xtop.xbuf.bi)={vdd/2} v(xtop.xbuf.bib)={vdd/2} v(xtop.xbuf.bq)={vdd/2} v(xtop.xbuf.bqb)={vdd/2}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $print_step $stop 0 $max_step uic
wrdata $outputs
echo deck_complete
.endc
.end
DECK
}

# Place the first reference edge so that it leads the natural edge of the first select window
# after 1.8 ns by an error. The alignment run starts as the loop run does, with REF held low,
# so the windows before that edge and the trim current move VCTRL alike in both.
# first_edge_for NAME ERROR_S CODE VCTRL_V
first_edge_for() {
    local name=$1 error=$2 code=$3 vctrl_start=$4 replaced natural
    loop_deck "${name}_align.sp" 4.5n "0 0 4.5n 0" "$code" "$vctrl_start" \
        "${name}_align.txt v(xtop.sel) v($feedback_net) v($inject_net)"
    run_deck "$run" "${name}_align.sp"
    "$bin/window_edge" --wave "$run/${name}_align.txt" --sel "v(xtop.sel)" --feedback "v($feedback_net)" \
        --threshold "$half" --from 1.8e-9 > "$run/${name}_align.fig" || fail "no select window in ${name}_align"
    replaced=$(figure replaced_edge_ns "$run/${name}_align.fig")
    natural=$(figure sel_fall_ns "$run/${name}_align.fig")

    # Take the stage's delay from the first feedback edge after the window, which is not replaced
    natural=$(awk -v t="$natural" -v h="$half" 'NR > 1 && $1 > t * 1e-9 && rise == "" && last_fb < h && $3 >= h { rise = $1 }
        NR > 1 && rise != "" && last_in > h && $4 <= h { printf "%.6e", $1 - rise; exit }
        NR > 1 { last_fb = $3; last_in = $4 }' "$run/${name}_align.txt")
    [ -n "$natural" ] || fail "no feedback edge and injection-stage edge after the window in ${name}_align"
    echo "# $name: replaced edge at $replaced ns, feedback to injection stage $natural s" >&2
    awk -v t="$replaced" -v n="$natural" -v r="$reference_delay" -v e="$error" \
        'BEGIN { printf "%.6e", t * 1e-9 + n - r - e }'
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

# Preset VCTRL so that the ring runs off by the error over 16 periods
vctrl_for() {
    awk -v v="$vctrl_lock" -v s="$period_slope" -v e="$1" 'BEGIN { printf "%.5f", v + e / 16 / s }'
}

# Run a closed loop on transistors and list its injected errors
# loop_run NAME ERROR_S CODE CYCLES STEP_CYCLE STEP_S
loop_run() {
    local name=$1 error=$2 code=$3 count=$4 step_cycle=$5 step=$6 reference stop start vctrl_start
    vctrl_start=$(vctrl_for "$error")
    first_edge=$(first_edge_for "$name" "$error" "$code" "$vctrl_start")
    reference=$(reference_pwl "$first_edge" "$count" "$step_cycle" "$step")
    stop=$(awk -v t0="$first_edge" -v p="$ref_period" -v n="$count" 'BEGIN { printf "%.5e", t0 + (n - 0.4) * p }')
    loop_deck "$name.sp" "$stop" "$reference" "$code" "$vctrl_start" \
        "$name.txt v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(wide) v(ref) v(xtop.ckp) v(xtop.vctrl) i(Vdd)"
    start=$(date +%s)
    run_deck "$run" "$name.sp"
    echo "# $name: $count reference cycles from $error s, trim $code, took $(( $(date +%s) - start )) s"
    "$bin/injected_error" --wave "$run/$name.txt" --inj "v(xtop.inj_edge)" --nat "v(xtop.nat_edge)" \
        --window "v(xtop.sel_pd)" --wide "v(wide)" --threshold "$half" --list "$run/$name.errors" \
        --from "$(awk -v t="$first_edge" 'BEGIN { printf "%.5e", t - 0.2e-9 }')" > "$run/$name.fig" \
        || fail "no injected errors in $name"
    sed 's/^/#   /' "$run/$name.errors"
}

# Run at the lock window's edge with the model's trim code
edge=$(awk -v e="$edge_error_ps" 'BEGIN { printf "%.4e", e * 1e-12 }')
loop_run edge "$edge" "$trim_code" 13 99 0
"$bin/correction" --errors "$run/edge.errors" --cycles 10 | tee "$run/edge.correction"
"$bin/held_cycles" --errors "$run/edge.errors" --lock-ps "$lock_window_ps"
"$bin/period_spread" --wave "$run/edge.txt" --clock "v(xtop.ckp)" --ref "v(ref)" --threshold "$half" \
    --ref-offset 78e-12 --from 0 --to 1 --expect 16 > "$run/edge.spread" || fail "no ring periods counted in the edge run"
grep '^#' "$run/edge.spread" || true
echo "miscounted_cycles = $(figure miscounted_cycles "$run/edge.spread")"

# Find the settled error at a trim code from the model, started at lock
settled_error() {
    local code=$1 out=$run/settled_$1.txt
    "$model_bin/model" --mode step --params "$run/params.txt" --band "$band" --trim "$code" --noise off \
        --step-ps 0 --step-cycle 1 --cycles 40 --out "$out" > "$out.fig" || fail "the model did not settle at trim $code"
    awk 'NR > 1 { e = $3 } END { if (e == "" || e == "none") exit 1; printf "%.4e", e * 1e-12 }' "$out" \
        || fail "no settled error in $out"
}

# Run the trimmed loop from its settled point, with a reference phase step after four periods
trimmed_error=$(settled_error "$trim_code")
loop_run trimmed "$trimmed_error" "$trim_code" 12 5 "$(awk -v s="$step_ps" 'BEGIN { printf "%.4e", s * 1e-12 }')"
settled_from=$(awk -v t="$first_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 0.5 * p }')
settled_to=$(awk -v t="$first_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 3.5 * p }')

# Take the spread over the settled periods, which lie within 0.5 ps of their mean error
awk -v from="$settled_from" -v to="$settled_to" 'NR > 1 && $2 * 1e-9 >= from && $2 * 1e-9 < to {
        if ($3 == "missing") exit 1; n++; e[n] = $3; s += $3 }
    END { if (n < 2) exit 1; m = s / n; for (i = 1; i <= n; i++) if (e[i] - m > 0.5 || m - e[i] > 0.5) exit 1 }' \
    "$run/trimmed.errors" || fail "the trimmed run was not settled before its phase step (see $run/trimmed.errors)"
"$bin/period_spread" --wave "$run/trimmed.txt" --clock "v(xtop.ckp)" --ref "v(ref)" --threshold "$half" \
    --ref-offset 78e-12 --from "$settled_from" --to "$settled_to" --expect 16 --list "$run/trimmed.periods" > "$run/trimmed.spread" \
    || fail "no settled ring periods in the trimmed run"
grep '^#' "$run/trimmed.spread" || true
echo "period_error_pp_ps = $(figure period_error_pp_ps "$run/trimmed.spread")"
"$model_bin/spur" --periods "$run/trimmed.periods" --column period_ps | grep -v '^#' || fail "no spur from the trimmed run"
"$bin/power" --wave "$run/trimmed.txt" --current "i(Vdd)" --vdd "$vdd" --from "$settled_from" --to "$settled_to"

# Compare the model's response to the same phase step, VCTRL sampled at each falling edge of REF
awk -v t0="$first_edge" -v p="$ref_period" -v k0=5 -v s="$step_ps" '
    BEGIN { print "cycle vctrl_v" }
    NR == 1 { next }
    n < 12 && $1 >= t0 + (n + 0.5) * p + (n >= k0 ? s * 1e-12 : 0) { printf "%d %s\n", n, $7; n++ }' \
    "$run/trimmed.txt" > "$run/trimmed.vctrl"
"$model_bin/model" --mode step --params "$run/params.txt" --band "$band" --trim "$trim_code" --noise off \
    --start-error-ps "$(awk -v e="$trimmed_error" 'BEGIN { printf "%.4f", e * 1e12 }')" --step-ps "$step_ps" \
    --step-cycle 5 --cycles 12 --out "$run/model_step.txt" > "$run/model_step.fig" || fail "no model step response"
"$model_bin/agreement" --transistor "$run/trimmed.vctrl" --model "$run/model_step.txt" --step-cycle 5

# Run the untrimmed loop from its own settled point
untrimmed_error=$(settled_error 0)
loop_run untrimmed "$untrimmed_error" 0 5 99 0
untrimmed_to=$(awk -v t="$first_edge" -v p="$ref_period" 'BEGIN { printf "%.6e", t + 4.5 * p }')
"$bin/period_spread" --wave "$run/untrimmed.txt" --clock "v(xtop.ckp)" --ref "v(ref)" --threshold "$half" \
    --ref-offset 78e-12 --from "$settled_from" --to "$untrimmed_to" > "$run/untrimmed.spread" || fail "no ring periods in the untrimmed run"
echo "period_error_untrimmed_pp_ps = $(figure period_error_pp_ps "$run/untrimmed.spread")"
echo "loop_band = $band"
echo "vctrl_lock_v = $vctrl_lock"
