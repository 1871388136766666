# Ring sensitivity and noise

# Nets inside the ring that the kicks and the noise reach
char_ring_nodes="inject ring2 feedback"
char_ring_feedback=feedback

# Kicks and bias points
char_kick_charge=1e-15
char_kick_width=2e-12
char_kick_phases=6
char_noise_phases=10

# Kick each ring node at several phases and measure the timing shift
# Each shift is the change of the two ring periods around the kick against the period before
# the first kick, which holds to about 0.001 ps once the band capacitors' plates start settled.
# Steps of 3 ps put the sensitivity within about 5% of a run at 2 ps, for two thirds of the time.
char_ring_isf() {
    local folder=$1 deck=ring_isf.sp
    local period stop run node
    mkdir -p "$folder"
    write_spiceinit "$folder"
    for node in $char_ring_nodes; do
        char_need_net ring "$node"
    done
    period=$(awk -v f="$char_target_hz" 'BEGIN { printf "%.6e", 1 / f }')

    # Place the kicks two periods apart, node after node, after four quiet periods
    awk -v period="$period" -v nodes="$char_ring_nodes" -v phases="$char_kick_phases" \
        -v charge="$char_kick_charge" -v width="$char_kick_width" '
        BEGIN { count = split(nodes, node, " "); start = 0.1e-9 + 4 * period
            for (n = 1; n <= count; n++) wave[n] = "0 0"
            for (k = 0; k < count * phases; k++) {
                n = k % count + 1; t = start + 2 * k * period + (int(k / count) + 0.5) / phases * period
                wave[n] = wave[n] sprintf(" %.6e 0 %.6e %.6e %.6e 0", t - width, t, charge / width, t + width)
                printf "kick %s %.6e\n", node[n], t > "/dev/stderr" }
            for (n = 1; n <= count; n++) {
                printf "Vkick_%s kick_%s 0 pwl(%s)\n", node[n], node[n], wave[n]
                printf "Gkick_%s 0 xring.%s kick_%s 0 0\n", node[n], node[n], node[n] }
            printf "stop %.6e\n", start + 2 * count * phases * period + 3 * period > "/dev/stderr" }' \
        > "$folder/kicks.inc" 2> "$folder/kicks.txt"
    stop=$(awk '$1 == "stop" { print $2 }' "$folder/kicks.txt")

    {
        char_deck_head "Ring impulse sensitivity"
        char_ring_circuit "$char_vctrl_lock" "$char_band"
        echo
        echo "* charge kicks on the ring nodes, as currents of 1 A per volt of their waveforms"
        cat "$folder/kicks.inc"
        ring_start
        cat <<DECK

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
$(for node in $char_ring_nodes; do echo "alter @gkick_$node[gain] = 1"; done)
let reached = 0
tran 10p $stop 0 3p uic
let reached = time[length(time) - 1]
echo "kicked_end = \$&reached"
wrdata ring_kicked.txt v(xring.$char_ring_feedback) $(for node in $char_ring_nodes; do printf 'v(xring.%s) ' "$node"; done)
echo deck_complete
.endc
.end
DECK
    } > "$folder/$deck"
    run_deck "$folder" "$deck"
    awk -v stop="$stop" '$1 == "kicked_end" { found = 1; ok = $3 >= 0.999 * stop } END { exit !(found && ok) }' \
        "$folder/ring_isf.log" || fail "the ring run stopped before $stop s (see $folder/ring_isf.log)"

    # Reduce the run to the sensitivity and the bias points
    awk -v half="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" -v target="$period" \
        -v charge="$char_kick_charge" -v nodes="$char_ring_nodes" -v points="$char_noise_phases" \
        -v kicks="$folder/kicks.txt" -v vdd="$SIGNOFF_VDD" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        BEGIN { count = split(nodes, node, " ")
            while ((getline line < kicks) > 0) { split(line, f, " ")
                if (f[1] == "kick") { kicks_n++; kick_node[kicks_n] = f[2]; kick_time[kicks_n] = f[3] } } }
        FNR == 1 { next }
        { rows++; t[rows] = $1; for (c = 2; c <= NF; c++) v[rows, c - 1] = $c
            if (rows == 1 || $2 > high) high = $2; if (rows == 1 || $2 < low) low = $2
            if (rows > 1 && v[rows - 1, 1] < half && $2 >= half)
                hit[++hits] = t[rows - 1] + (half - v[rows - 1, 1]) * ($1 - t[rows - 1]) / ($2 - v[rows - 1, 1]) }
        END {
            if (failed) exit 1
            if (high - low < 0.3 * vdd) bad("the ring node swings only " (high - low) " V")
            if (hits < 20) bad("the run has " hits " ring edges")

            # Period before the first kick, from the second edge on
            quiet = 0; while (quiet < hits && hit[quiet + 1] < kick_time[1]) quiet++
            if (quiet < 4) bad("only " quiet " ring edges before the first kick")
            period = (hit[quiet] - hit[2]) / (quiet - 2)
            if (period / target > 1.02 || target / period > 1.02)
                bad(sprintf("the ring runs at %.2f ps, not near the lock period", period * 1e12))

            # Shift of the edge two periods after the one before each kick
            for (k = 1; k <= kicks_n; k++) {
                j = 1; while (j <= hits && hit[j] <= kick_time[k]) j++
                if (j < 2 || j + 1 > hits) bad("kick " k " lies outside the ring edges")
                phase = (kick_time[k] - hit[j - 1]) / period
                shift = hit[j + 1] - hit[j - 1] - 2 * period
                printf "isf %s %.5f %.6e\n", kick_node[k], phase, shift / charge
                if (shift < 0) shift = -shift; if (shift > largest) largest = shift }
            if (largest < 0.05e-12) bad("the kicks moved the ring by less than 0.05 ps")

            # Node voltages through the last period before the first kick
            printf "period %.6e\n", period
            for (p = 0; p < points; p++) {
                tp = hit[quiet - 1] + p / points * period
                r = 1; while (r < rows && t[r + 1] < tp) r++
                line = sprintf("bias %.5f", p / points)
                for (c = 1; c <= count; c++) {
                    value = v[r, c + 1] + (v[r + 1, c + 1] - v[r, c + 1]) * (tp - t[r]) / (t[r + 1] - t[r])
                    line = line sprintf(" %.5f", value) }
                print line } }' "$folder/ring_kicked.txt" > "$folder/isf.txt" \
        || fail "no ring sensitivity from the run in $folder"
    echo "# ring sensitivity: $(grep -c '^isf' "$folder/isf.txt") kicks, period $(awk '$1 == "period" { printf "%.3f ps", $2 * 1e12 }' "$folder/isf.txt")"
}

# Print the control lines that take the noise at OUTPUT against SOURCE and echo each frequency's
# row as "ROW TAG frequency density"
# char_noise_rows OUTPUT SOURCE ROW TAG
char_noise_rows() {
    local output=$1 source=$2 row=$3 tag=$4
    cat <<CONTROL
noise $output $source $char_noise_sweep
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let s = onoise_spectrum[k]
  echo "$row $tag \$&f \$&s"
  let k = k + 1
end
CONTROL
}

# Write a deck that holds the ring nodes at the bias points of PHASES and either takes the
# weighted noise (noise) or VCTRL's gate current and load (gate), with every node shunted to
# ground by SHUNT ohms if one is given
# char_ring_noise_deck FILE KIND "PHASES" [SHUNT]
char_ring_noise_deck() {
    local file=$1 kind=$2 phases=$3 shunt=${4:-} tag phase values
    {
        char_deck_head "Ring $kind at the cycle's bias points"
        [ -z "$shunt" ] || echo ".option rshunt=$shunt"
        char_ring_circuit "$char_vctrl_lock" "$char_band" "ac 1"
        echo
        echo "* hold the ring nodes and sum their currents, weighted"
        local previous=0 index=0
        for node in $char_ring_nodes; do
            index=$((index + 1))
            echo "Vhold_$node xring.$node 0 dc 0"
            echo "Hweight_$node weight$index $previous Vhold_$node 0"
            previous=weight$index
        done
        echo "Rweight $previous 0 1k"
        echo
        echo ".control"
        echo "option numdgt=12"
        local count
        count=$(echo $char_ring_nodes | wc -w)
        while read -r tag phase values; do
            local volts=($values) column=0
            awk -v p="$phase" -v list="$phases" 'BEGIN { n = split(list, a, " "); for (i = 1; i <= n; i++) if (p + 0 == a[i] + 0) exit 0; exit 1 }' \
                || continue
            echo "echo phase_start $phase"
            echo "destroy all"
            for node in $char_ring_nodes; do
                echo "alter Vhold_$node dc = ${volts[$column]}"
                echo "alter @hweight_$node[gain] = ${volts[$((column + count))]}"
                column=$((column + 1))
            done
            if [ "$kind" = noise ]; then
                char_noise_rows "v($previous)" Vctl noise_row "$phase"
            else
                echo "op"
                echo "let gate = i(vctl)"
                echo "echo \"vctrl_gate $phase \$&gate\""
                echo "ac lin 1 1e8 1e8"
                echo "let cin = -imag(i(vctl)) / (2 * pi * 1e8)"
                echo "echo \"vctrl_load $phase \$&cin\""
            fi
        done < "$(dirname "$file")/points.txt"
        echo "echo deck_complete"
        echo ".endc"
        echo ".end"
    } > "$file"
}

# Weight the device noise at each bias point by the sensitivity at its phase
# Each ring node is held at its voltage for that phase, the current into its source is read
# through a current-controlled source with the node's sensitivity as gain, and the sum of
# those outputs is the ring's timing rate noise at that phase.
# At ff_cold the operating point at some held phases fails, or is found only by ngspice's
# transient fallback, which at phase 0.9 gave 400 times the noise of its neighbours (commit
# 314b515). A phase whose operating point fails or needs the fallback in the deck of all phases
# therefore runs again in a deck of its own, with every node shunted to ground by 100 Gohm and
# then by 10 Gohm. Shunts moved no noise row of a phase that solved without them by more than
# 2 ppm (ff_cold, commit 1726e86). VCTRL's gate current and load are taken without shunts.
char_ring_noise() {
    local folder=$1
    mkdir -p "$folder"
    write_spiceinit "$folder"

    # Interpolate each node's sensitivity at the bias phases, around the cycle
    awk -v nodes="$char_ring_nodes" '
        $1 == "isf" { n[$2]++; phase[$2, n[$2]] = $3; value[$2, n[$2]] = $4 }
        $1 == "bias" { points++; at[points] = $2; line[points] = $0 }
        END { count = split(nodes, node, " ")
            for (p = 1; p <= points; p++) {
                out = line[p]
                for (c = 1; c <= count; c++) {
                    name = node[c]; below = -1; above = -1
                    for (i = 1; i <= n[name]; i++) {
                        d = at[p] - phase[name, i]; if (d < 0) d += 1
                        if (below < 0 || d < db) { below = i; db = d }
                        d = phase[name, i] - at[p]; if (d < 0) d += 1
                        if (above < 0 || d < da) { above = i; da = d } }
                    gain = db + da > 0 ? value[name, below] + (value[name, above] - value[name, below]) * db / (db + da) : value[name, below]
                    out = out sprintf(" %.6e", gain) }
                print out } }' "$2" > "$folder/points.txt"
    [ "$(wc -l < "$folder/points.txt")" -eq "$char_noise_phases" ] || fail "no bias points in $2"

    # Take every phase plainly in one deck, then each phase that failed or needed the fallback
    # in a deck of its own with shunts
    local all phase shunt index=0 deck taken
    all=$(awk '{ printf "%s ", $2 }' "$folder/points.txt")
    char_ring_noise_deck "$folder/ring_noise_plain.sp" noise "$all"
    echo "running ring_noise_plain.sp in $folder" >&2
    # a failed operating point makes ngspice exit non-zero, which the decks below answer
    (cd "$folder" && ngspice -b ring_noise_plain.sp > ring_noise_plain.log 2>&1) || true
    awk '$1 == "phase_start" { phase = $2; bad[phase] = 0; rows[phase] = 0; order[++n] = phase; next }
        /Transient op started/ && phase != "" { bad[phase] = 1 }
        $1 == "noise_row" { rows[phase]++ }
        END { for (i = 1; i <= n; i++) print order[i], (bad[order[i]] || rows[order[i]] < 10) ? "again" : "plain" }' \
        "$folder/ring_noise_plain.log" > "$folder/phases.txt"
    : > "$folder/ring_noise.log"
    while read -r tag phase values; do
        index=$((index + 1))
        if awk -v p="$phase" '$1 + 0 == p + 0 && $2 == "plain" { found = 1 } END { exit !found }' "$folder/phases.txt"; then
            awk -v p="$phase" '$1 == "noise_row" && $2 + 0 == p + 0' "$folder/ring_noise_plain.log" >> "$folder/ring_noise.log"
            continue
        fi
        taken=""
        for shunt in 1e11 1e10; do
            deck=ring_noise_${index}_$shunt.sp
            char_ring_noise_deck "$folder/$deck" noise "$phase" "$shunt"
            echo "running $deck in $folder" >&2
            (cd "$folder" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1) || true
            if grep -q "^deck_complete" "$folder/${deck%.sp}.log" \
                && [ "$(grep -c '^noise_row' "$folder/${deck%.sp}.log")" -ge 10 ] \
                && ! grep -q "Transient op started" "$folder/${deck%.sp}.log"; then
                taken=$deck
                break
            fi
        done
        [ -n "$taken" ] || fail "no plain operating point at ring phase $phase (see $folder/$deck and the decks before it)"
        echo "# ring noise at phase $phase: operating point with every node shunted by $shunt ohm"
        grep '^noise_row' "$folder/${taken%.sp}.log" >> "$folder/ring_noise.log"
    done < "$folder/points.txt"
    [ "$(grep -c '^noise_row' "$folder/ring_noise.log")" -ge $((char_noise_phases * 10)) ] \
        || fail "the ring noise decks gave $(grep -c '^noise_row' "$folder/ring_noise.log") rows (see $folder)"

    char_ring_noise_deck "$folder/ring_gate.sp" gate "0 0.5" ""
    run_deck "$folder" ring_gate.sp
    [ "$(grep -c '^vctrl_load' "$folder/ring_gate.log")" -eq 2 ] \
        || fail "the ring gate deck gave no VCTRL load (see $folder/ring_gate.log)"
}

# Turn the weighted noise into the ring's phase noise and its jitter over 16 periods
# The noise is averaged in power over the cycle, as is right for white noise. For flicker this
# takes the rms of the sensitivity rather than its mean, so the flicker share is an upper bound.
char_ring_spectrum() {
    local folder=$1 out=$2
    awk -v f0="$char_target_hz" -v periods="$char_ratio" -v phases="$char_noise_phases" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        $1 == "noise_row" { if ($3 !~ /^[0-9.eE+-]+$/ || $4 !~ /^[0-9.eE+-]+$/) bad("unread noise row: " $0)
            if (!(($3 + 0) in seen)) { freqs++; freq[freqs] = $3 + 0; seen[$3 + 0] = freqs }
            i = seen[$3 + 0]; sum[i] += $4 * $4; count[i]++ }
        $1 == "vctrl_gate" { gate += $3; gates++ }
        $1 == "vctrl_load" { load += $3; loads++ }
        END {
            if (failed) exit 1
            if (freqs < 10) bad("only " freqs " noise frequencies")
            for (i = 1; i <= freqs; i++) {
                if (count[i] != phases) bad("frequency " freq[i] " has " count[i] " phases")
                rate[i] = sum[i] / phases
                if (!(rate[i] > 0)) bad("no noise at " freq[i] " Hz")
                printf "ring_noise %.6g %.2f\n", freq[i], 10 * log(rate[i] * (f0 / freq[i]) ^ 2 / 2) / log(10) }

            # Integrate the timing noise over the window of 16 periods, log-log between rows
            pi = 3.141592653589793; span = periods / f0; white = rate[freqs]; variance = 0
            for (i = 1; i < freqs; i++) {
                steps = 400; ratio = log(freq[i + 1] / freq[i])
                for (j = 0; j < steps; j++) {
                    fa = freq[i] * exp(ratio * j / steps); fb = freq[i] * exp(ratio * (j + 1) / steps); f = sqrt(fa * fb)
                    s = exp(log(rate[i]) + log(rate[i + 1] / rate[i]) * log(f / freq[i]) / ratio)
                    variance += s / (2 * pi * f) ^ 2 * 4 * sin(pi * f * span) ^ 2 * (fb - fa) } }
            variance += white / (2 * pi * pi * freq[freqs])
            printf "ring_jitter_s %.4e\n", sqrt(variance)
            printf "ring_white_jitter_s %.4e\n", sqrt(white * span / 2)
            printf "ring_gate_current_a %.4e\n", gate / gates
            printf "ring_vctrl_load_f %.4e\n", load / loads }' "$folder/ring_noise.log" "$folder/ring_gate.log" > "$out" \
        || fail "no ring spectrum from $folder"
}
