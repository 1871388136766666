#!/usr/bin/env bash
# Quadrature bench
source benches/common.sh
source benches/ring_drive.sh
need_signoff

run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
wire=${SIGNOFF_MILLER_WIRE:-1}
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

# Set the mismatch and the measure
# Every transistor gets a threshold shift of 20 mV over the root of its fins, the specification's
# mismatch, for each of 20 fixed seeds in one ngspice run; the first seed runs again at the end.
# The start-up is 4 ns: the CML clock's re-bias settles with about 6 ns at ss_hot, and after 4 ns
# the figures lie within about 0.12 deg of those after 12 ns, except for a seed that slips a
# cycle while it starts. IQ_SETTLE_NS and IQ_MAX_STEP_PS
# (default 5) serve the start-up and step checks.
sigma=0.020
seeds="1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20"
input_hz=6.4e9
periods=2
settle=$(awk -v t="${IQ_SETTLE_NS:-4}" 'BEGIN { printf "%.6e", t * 1e-9 }')
max_step=$(awk -v t="${IQ_MAX_STEP_PS:-5}" 'BEGIN { printf "%.6e", t * 1e-12 }')

# Stop a period and a half past the measured periods, since the first edge of I may come a
# period after the start-up and the last edge of Q a quarter after the last edge of I
output_period=$(awk -v f="$input_hz" 'BEGIN { printf "%.6e", 4 / f }')
stop=$(awk -v t="$settle" -v p="$output_period" -v n="$periods" 'BEGIN { printf "%.6e", t + (n + 1.5) * p }')

write_spiceinit "$run"
echo "set norefvalue" >> "$run/.spiceinit"
ring_clock_copy "$run/ring_clock_copy.sp"
echo "I/Q at $SIGNOFF_CORNER, Miller wire loads x$wire: start-up ${IQ_SETTLE_NS:-4} ns, $periods periods," \
    "max step ${IQ_MAX_STEP_PS:-5} ps"

# Write the chain without the TSPC divider
# The TSPC divider costs three quarters of the chain's simulation time and only loads i, q and
# ckp, so copies of its input devices stand in for it.
body=$run/iq_chain.sp
cat > "$body" <<DECK
.param miller_wire=$wire
.option method=trap

Vdd vdd 0 {vdd}
Vinject inject 0 pwl($(ring_edges "$input_hz" "$stop" 0))
Vfeedback feedback 0 pwl($(ring_edges "$input_hz" "$stop" 1))
Xdrive inject feedback ckp ckn sel_gate vdd 0 vdd 0 ring_clock_copy
Xmiller ckp ckn m_p m_n vdd 0 miller_div2 wire={miller_wire}
$(bias_block)
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd 0 cml2cmos

* the TSPC divider's input devices on i and q
Nbin ib1 i 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbip ib1 i vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbqn qb1 q 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nbqp qb1 q vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cload_ib1 ib1 0 0.15f
Cload_qb1 qb1 0 0.15f

* the TSPC divider's clock gate on ckp, with its enable devices as inj_en low sets them
Npg_pa pclk_b vdd vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npg_pb pclk_b ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npg_nb pclk_b ckp pg_n 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Npg_na pg_n vdd 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cload_pclk_b pclk_b 0 0.15f

* wires between the blocks, as in the top level
$(wire_loads ckp ckn sel_gate m_p m_n ip in qp qn)

* loads of the IP's outputs
Cload_i i 0 2f
Cload_ib ib 0 2f
Cload_q q 0 2f
Cload_qb qb 0 2f

* Start the dividers off balance
* The operating point is not skipped, so the CML clock's re-bias and the buffers' feedback
* resistors start at their DC levels.
$(chain_start)
DECK

# List every transistor of the deck with its fin count, as ngspice names it
devices=$(awk '
    function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
    function fins(    i) { for (i = 2; i <= NF; i++) if (tolower($i) ~ /^nfin=/) return substr($i, 6) + 0; return 0 }
    FILENAME != deck && tolower($1) == ".subckt" { cell = tolower($2); defined[cell] = 1; next }
    FILENAME != deck && tolower($1) == ".ends" { cell = ""; next }
    FILENAME != deck && cell != "" && $1 ~ /^[Xx]/ { bad("cell " cell " holds a subcircuit, which this list does not expand") }
    FILENAME != deck && cell != "" && $1 ~ /^[Nn]/ {
        if (!(fins() > 0)) bad("no nfin on " $1 " in " cell)
        count[cell]++; name[cell, count[cell]] = tolower($1); fin[cell, count[cell]] = fins() }
    FILENAME == deck && $1 ~ /^[Nn]/ { if (!(fins() > 0)) bad("no nfin on " $1); printf "%s:%s ", tolower($1), fins() }
    FILENAME == deck && $1 ~ /^[Xx]/ {
        for (i = NF; i > 1 && $i ~ /=/; i--) ; cell = tolower($i)
        if (!(cell in defined)) bad("no subcircuit " cell " for " $1)
        for (k = 1; k <= count[cell]; k++) printf "n.%s.%s:%s ", tolower($1), name[cell, k], fin[cell, k] }
    END { if (failed) exit 1 }' deck="$body" "$SIGNOFF_NETLIST" "$run/ring_clock_copy.sp" "$body") \
    || fail "cannot list the devices of $body"
device_count=$(echo $devices | wc -w)
[ "$device_count" -ge 70 ] || fail "only $device_count devices listed in the I/Q deck"
shown_device=$(echo $devices | awk '{ for (i = 1; i <= NF; i++) if ($i ~ /^n\.xmiller\.nholdp:/) { sub(/:.*/, "", $i); print $i } }')
[ -n "$shown_device" ] || fail "no Miller hold device among the listed devices"
echo "# mismatch: $(awk -v s="$sigma" 'BEGIN { print s * 1000 }') mV for one fin over the root of the fin count," \
    "on all $device_count transistors, $(echo $seeds | wc -w) seeds"

# Print the measures of one run: 2 periods of I from the end of the start-up
# Q's rising edge is timed from I's and its falling edge from I's, each less a quarter of I's
# period and averaged over the periods, and the larger in size is the error.
measure_lines() {
    local k next names=""
    for k in $(seq 1 "$periods"); do
        names="$names ir$k qr$k fi$k qf$k"
    done
    names="$names ir$((periods + 1)) qr$((periods + 1))"
    echo "  let ok = 1"
    for name in $names imax qmax; do
        echo "  let $name = -1"
    done
    echo "  let imin = $vdd"
    echo "  let qmin = $vdd"
    echo "  meas tran ir1 when v(i)=$half rise=1 from=$settle"
    for k in $(seq 1 $((periods + 1))); do
        [ "$k" -gt 1 ] && echo "  meas tran ir$k when v(i)=$half rise=$k from=$settle"
        echo "  meas tran qr$k when v(q)=$half rise=1 from=\$&ir$k"
        [ "$k" -gt "$periods" ] && continue
        echo "  meas tran fi$k when v(i)=$half fall=1 from=\$&ir$k"
        echo "  meas tran qf$k when v(q)=$half fall=1 from=\$&fi$k"
    done
    echo "  let last = ir$((periods + 1))"
    echo "  meas tran imax max v(i) from=\$&ir1 to=\$&last"
    echo "  meas tran imin min v(i) from=\$&ir1 to=\$&last"
    echo "  meas tran qmax max v(q) from=\$&ir1 to=\$&last"
    echo "  meas tran qmin min v(q) from=\$&ir1 to=\$&last"
    for name in $names; do
        echo "  if $name <= 0"
        echo "    echo \"measure_failed run \$&run seed \$seed $name\""
        echo "    let ok = 0"
        echo "  end"
    done

    # Average the edge delays and duty cycles over the periods
    echo "  let rise = 0"
    echo "  let fall = 0"
    echo "  let duty_i = 0"
    echo "  let duty_q = 0"
    echo "  let divides = 1"
    for k in $(seq 1 "$periods"); do
        next=$((k + 1))
        echo "  let period = ir$next - ir$k"
        echo "  let rise = rise + (360 * (qr$k - ir$k) / period - 90) / $periods"
        echo "  let fall = fall + (360 * (qf$k - fi$k) / period - 90) / $periods"
        echo "  let duty_i = duty_i + 100 * (fi$k - ir$k) / period / $periods"
        echo "  let duty_q = duty_q + 100 * (qf$k - qr$k) / (qr$next - qr$k) / $periods"
        echo "  if abs(period / $output_period - 1) > 0.002 or abs((qr$next - qr$k) / $output_period - 1) > 0.002"
        echo "    let divides = 0"
        echo "  end"
        echo "  if qr$k >= fi$k or fi$k >= qf$k or qf$k >= ir$next"
        echo "    let divides = 0"
        echo "  end"
    done
    echo "  if imax < 0.9 * $vdd or imin > 0.1 * $vdd or qmax < 0.9 * $vdd or qmin > 0.1 * $vdd"
    echo "    let divides = 0"
    echo "  end"
    echo "  let error = abs(rise)"
    echo "  if abs(fall) > error"
    echo "    let error = abs(fall)"
    echo "  end"
}

# Write the deck: every seed in turn, then the first seed again
deck=$run/iq.sp
{
    echo "I/Q error and duty over mismatch seeds"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include ring_clock_copy.sp"
    cat "$body"
    echo
    echo ".control"
    echo "save v(i) v(q)"
    echo "let run = 0"
    echo "foreach seed $seeds ${seeds%% *}"
    echo "  let run = run + 1"
    echo "  setseed \$seed"
    for device in $devices; do
        echo "  let dv = $sigma / sqrt(${device#*:}) * sgauss(0)"
        echo "  alter @${device%%:*}[delvtrand] = \$&dv"
    done
    echo "  echo \"draw run \$&run seed \$seed $shown_device \$&@$shown_device[delvtrand]\""
    echo "  tran $max_step $stop 0 $max_step"
    echo "  let reached = time[length(time) - 1]"
    echo "  if reached < $stop * 0.999"
    echo "    echo \"run_stopped run \$&run seed \$seed at \$&reached\""
    echo "  end"
    measure_lines
    echo "  echo \"result run \$&run seed \$seed ok \$&ok divides \$&divides iq_error_deg \$&error rise_deg \$&rise fall_deg \$&fall duty_i_pct \$&duty_i duty_q_pct \$&duty_q\""
    echo "  destroy all"
    echo "end"
    echo "echo deck_complete"
    echo ".endc"
    echo ".end"
} > "$deck"

# Run every seed in one ngspice process
start=$(cpu_seconds)
run_deck "$run" iq.sp
echo "iq bench CPU: $(awk -v a="$(cpu_seconds)" -v b="$start" 'BEGIN { printf "%.1f", a - b }') s"
check_finished "$run" iq.sp
log=$run/iq.log
! grep -q '^run_stopped' "$log" || fail "$(grep '^run_stopped' "$log" | head -n 1) (see $log)"
grep '^draw ' "$log"

# Print the figures per seed, and check the repeat of the first seed
awk -v count="$(echo $seeds | wc -w)" '
    function bad(message) { fflush(); print "error: " message > "/dev/stderr"; failed = 1 }
    $1 == "measure_failed" { print "# seed " $5 " run " $3 ": measure " $6 " failed"; next }
    $1 == "draw" { draw[$3] = $NF; next }
    $1 != "result" { next }
    {
        run = $3; seed[run] = $5
        for (i = 6; i < NF; i += 2) value[run, $i] = $(i + 1)
        line[run] = $0; sub(/^result run [0-9]+ /, "", line[run])
        runs = run
    }
    END {
        if (runs != count + 1) { bad("only " runs " of the " count + 1 " runs reported (seeds and repeat)"); exit 1 }
        for (r = 1; r <= count; r++) {
            printf "# seed %s: iq %+.3f deg on rising edges, %+.3f deg on falling edges, duty I %.3f %%, Q %.3f %%, draw %s V\n", \
                seed[r], value[r, "rise_deg"], value[r, "fall_deg"], value[r, "duty_i_pct"], value[r, "duty_q_pct"], draw[r]
            if (value[r, "ok"] != 1) bad("seed " seed[r] ": a measure failed")
            else if (value[r, "divides"] != 1) { undivided++; list = list " " seed[r] }
            else {
                if (value[r, "iq_error_deg"] > worst) { worst = value[r, "iq_error_deg"]; worst_seed = seed[r] }
                for (k = 1; k <= 2; k++) {
                    name = k == 1 ? "duty_i_pct" : "duty_q_pct"
                    off = value[r, name] - 50
                    if (!(name in duty) || off * off > (duty[name] - 50) * (duty[name] - 50)) { duty[name] = value[r, name]; duty_seed[name] = seed[r] }
                }
            }
        }
        repeat = count + 1
        printf "# repeat of seed %s: %s\n", seed[repeat], line[repeat]
        if (seed[repeat] != seed[1] || line[repeat] != line[1] || draw[repeat] != draw[1])
            bad("the repeat of seed " seed[1] " does not give the same figures")
        else printf "# seed %s repeats exactly\n", seed[1]
        if (draw[1] == draw[2] || line[1] == line[2]) bad("seeds " seed[1] " and " seed[2] " give the same mismatch")
        if (worst_seed != "")
            printf "# of the %d seeds that divide, the worst I/Q error is %.4f deg at seed %s, the duty of I furthest from 50%% %.4f %% at seed %s, of Q %.4f %% at seed %s\n", \
                count - undivided, worst, worst_seed, duty["duty_i_pct"], duty_seed["duty_i_pct"], duty["duty_q_pct"], duty_seed["duty_q_pct"]
        if (undivided)
            bad(undivided " of the " count " seeds do not divide the input by 4 in quadrature (seeds" list ")")
        if (!failed)
            printf "iq_error_deg = %.4f\nduty_i_pct = %.4f\nduty_q_pct = %.4f\n", worst, duty["duty_i_pct"], duty["duty_q_pct"]
        exit failed
    }' "$log" || fail "the I/Q run failed (see $log)"
