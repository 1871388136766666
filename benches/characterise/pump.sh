# Pump, offset DAC and pump noise

# Nets inside the pump that the noise step holds
char_pump_internal="pbias dump"

# Offset DAC codes
char_trim_codes="-64 -1 0 1 63"

# Print bias, detectors and pump, the pump's control inputs on sources through 1 kohm
# The edges and the detector window come from sources through 300 ohm, about the ring's
# edge buffers. vctrl is left to the caller.
char_pump_circuit() {
    local waves=${1:-} acq_up=${2:-dc 0} acq_dn=${3:-dc 0} hold=${4:-dc 0} bit
    cat <<DECK
.param cw=0.15f

* bias with the loads of its other consumers
$(char_instance Xbias bias)
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* detector on the injected and natural edges, with a capacitor for the arbiter inputs
$(char_instance Xpfd pfd a=inj_edge b=nat_edge)
Cload_arb_a inj_edge 0 1f
Cload_arb_b nat_edge 0 1f
Cload_arb_w sel_pd 0 1f
Cload_wide wide 0 1f

* pump and loop capacitor
$(char_instance Xcp charge_pump)
Cload_vhi vhi 0 1f
Cload_vlo vlo 0 1f
$(for bit in 6 5 4 3 2 1 0; do
    if [ -n "$waves" ]; then
        echo "Vtrim$bit trim${bit}_src 0 $(awk -v name="trim$bit" '$1 == name { sub(/^[^ ]* /, ""); print }' "$waves")"
    else
        echo "Vtrim$bit trim${bit}_src 0 dc 0"
    fi
    echo "Rtrim$bit trim${bit}_src trim$bit 1k"
done)
Vhold hold_src 0 $hold
Rhold hold_src hold 1k
Vacq_up acq_up_src 0 $acq_up
Racq_up acq_up_src acq_up 1k
Vacq_dn acq_dn_src 0 $acq_dn
Racq_dn acq_dn_src acq_dn 1k
Vpump_en pump_en_src 0 dc {vdd}
Rpump_en pump_en_src pump_en 1k

* wires between blocks
$(for net in inj_edge nat_edge sel_pd up upb dn dnb vctrl ibias_cp vmid vref_hi vref_lo; do
    echo "Cw_$net $net 0 {cw*cscale}"
done)
DECK
}

# Write the edge, window and trim waves for a list of detector windows
# Each line of the list is "error_s trim_code". The natural edge sits the detector lead after
# the window opens and the injected edge the error before it, each high for half a ring period.
char_windows() {
    local list=$1 slot=$2 waves=$3
    awk -v slot="$slot" -v period="$(awk -v f="$char_target_hz" 'BEGIN { print 1 / f }')" \
        -v lead="$char_lead" -v width="$char_width" -v ramp="$char_edge_time" -v vdd="$SIGNOFF_VDD" '
        function edge(name, t, level) { wave[name] = wave[name] sprintf(" %.6e %s %.6e %s", t - ramp / 2, level ? 0 : vdd, t + ramp / 2, level ? vdd : 0) }
        { slots++; error[slots] = $1; code[slots] = $2 }
        END {
            for (b = 0; b <= 6; b++) bits[b] = "0 0"
            wave["inj"] = "0 0"; wave["nat"] = "0 0"; wave["win"] = "0 0"
            for (n = 1; n <= slots; n++) {
                start = 0.2e-9 + (n - 1) * slot; open = start + 0.25e-9; natural = open + lead
                printf "slot %d %.6e %.6e %.6e %d\n", n, start, open, error[n], code[n]
                edge("nat", natural, 1); edge("nat", natural + period / 2, 0)
                edge("inj", natural - error[n], 1); edge("inj", natural - error[n] + period / 2, 0)
                edge("win", open, 1); edge("win", open + width, 0)
                value = code[n] < 0 ? code[n] + 128 : code[n]
                for (b = 0; b <= 6; b++) {
                    level = int(value / 2 ^ b) % 2 ? vdd : 0
                    bits[b] = bits[b] sprintf(" %.6e %s %.6e %s", start, last[b] == "" ? 0 : last[b], start + 20e-12, level)
                    last[b] = level } }
            printf "inj pwl(%s)\nnat pwl(%s)\nwin pwl(%s)\n", wave["inj"], wave["nat"], wave["win"]
            for (b = 0; b <= 6; b++) printf "trim%d pwl(%s)\n", b, bits[b] }' "$list" > "$waves"
}

# Write a deck of detector windows with vctrl forced at one voltage
# A window's charge moves by over 1 ps of offset with the default tolerance and step, so
# these decks run at a relative tolerance of 1e-4 and steps of at most 2 ps, and as a fallback
# at the default tolerance with 1 ps steps, within about 0.1 ps of offset. The absolute voltage
# tolerance of 10 uV helps the operating point converge at ff_cold. Every pump deck puts 1 Tohm
# from each node to ground, because a node of the offset DAC is held only by two off switches.
char_window_deck() {
    local deck=$1 waves=$2 stop=$3 volts=$4 title=$5 mode=$6 tolerance step
    case $mode in
        fine) tolerance="option reltol=1e-4 vntol=1e-5"; step=2p ;;
        fallback) tolerance="option reltol=1e-3"; step=1p ;;
        ends) tolerance="option reltol=1e-3"; step=2p ;;
        *) fail "unknown window mode $mode" ;;
    esac
    {
        char_deck_head "$title"
        char_pump_circuit "$waves"
        cat <<DECK

* edges and detector window
Vinj inj_src 0 $(awk '$1 == "inj" { sub(/^inj /, ""); print }' "$waves")
Rinj inj_src inj_edge 300
Vnat nat_src 0 $(awk '$1 == "nat" { sub(/^nat /, ""); print }' "$waves")
Rnat nat_src nat_edge 300
Vwin win_src 0 $(awk '$1 == "win" { sub(/^win /, ""); print }' "$waves")
Rwin win_src sel_pd 300

* vctrl forced, its current the pump's charge
Vforce vctrl 0 dc $volts

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
option rshunt=1e12
$tolerance
op
let idle = i(vforce)
echo "idle $volts \$&idle"
destroy all
let reached = 0
tran 10p $stop 0 $step
let reached = time[length(time) - 1]
echo "windows_end $volts \$&reached"
wrdata ${deck%.sp}.txt i(vforce) v(up) v(dn) v(wide)
echo deck_complete
.endc
.end
DECK
    } > "$deck"
}

# Run the windows at one voltage into NAME.figures, falling back to the default tolerance where
# the operating point does not converge at the tight one (at ff_cold it fails for some voltages)
char_window_run() {
    local folder=$1 name=$2 waves=$3 stop=$4 volts=$5 title=$6 modes=${7:-fine fallback} mode idle
    for mode in $modes; do
        char_window_deck "$folder/$name.sp" "$waves" "$stop" "$volts" "$title" "$mode"
        echo "running $name.sp in $folder at the $mode tolerance" >&2
        (cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1) || true
        idle=$(awk '$1 == "idle" { print $3 }' "$folder/$name.log")
        if grep -q '^deck_complete' "$folder/$name.log" \
            && [[ $idle =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
            && awk -v stop="$stop" '$1 == "windows_end" { ok = $3 >= 0.999 * stop } END { exit !ok }' "$folder/$name.log"; then
            [ "$mode" != fallback ] || [ "$modes" = fallback ] \
                || echo "# windows at $volts V taken at the default tolerance, as the tight one gave no operating point"
            {
                char_window_figures "$waves" "$folder/$name.txt" "$idle" "$stop" | sed "s/^window/window $volts/"
                echo "idle $volts $idle"
            } > "$folder/$name.figures"
            return 0
        fi
    done
    fail "no operating point of the pump at $volts V (see $folder/$name.log)"
}

# Reduce a window run to the charge, the pulse widths and the wide flag of each window
char_window_figures() {
    local waves=$1 run=$2 idle=$3 stop=$4
    awk -v half="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" -v idle="$idle" -v stop="$stop" -v width="$char_width" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        FNR == 1 { file++ }
        file == 1 && $1 == "slot" { n++; start[n] = $3; open[n] = $4; error[n] = $5; code[n] = $6; next }
        file == 1 { next }
        FNR == 1 { next }
        { rows++; t[rows] = $1; i[rows] = $2; up[rows] = $3; dn[rows] = $4; wide[rows] = $5 }
        END {
            if (failed) exit 1
            if (idle !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) bad("no idle current at this control voltage")
            if (rows < 10 || t[rows] < 0.999 * stop) bad("the window run stopped at " t[rows] " s")
            for (k = 1; k <= n; k++) {
                finish = k < n ? start[k + 1] : stop; from = open[k] - 50e-12; to = open[k] + 200e-12
                charge = 0; up_rise = up_fall = dn_rise = dn_fall = 0; flag = -1
                for (r = 2; r <= rows; r++) {
                    if (t[r] <= start[k] || t[r - 1] >= finish) continue
                    if (t[r] > from && t[r - 1] < to) {
                        a = t[r - 1] < from ? from : t[r - 1]; b = t[r] > to ? to : t[r]
                        charge += (i[r] + i[r - 1]) / 2 * (b - a) }
                    if (t[r] < open[k] - 30e-12) continue
                    at = t[r - 1] + (t[r] - t[r - 1]) * (half - up[r - 1]) / (up[r] - up[r - 1] + 1e-30)
                    if (!up_rise && up[r - 1] < half && up[r] >= half) up_rise = at
                    else if (up_rise && !up_fall && up[r - 1] >= half && up[r] < half) up_fall = at
                    at = t[r - 1] + (t[r] - t[r - 1]) * (half - dn[r - 1]) / (dn[r] - dn[r - 1] + 1e-30)
                    if (!dn_rise && dn[r - 1] < half && dn[r] >= half) dn_rise = at
                    else if (dn_rise && !dn_fall && dn[r - 1] >= half && dn[r] < half) dn_fall = at
                    if (flag < 0 && t[r] >= open[k] + width + 150e-12) flag = wide[r] > half }
                if (up_rise && !up_fall || dn_rise && !dn_fall) bad("a pulse of window " k " never ends")
                if (open[k] + width + 150e-12 > finish) flag = -1
                printf "window %d %.6e %d %.6e %.6e %.6e %d\n", k, error[k], code[k], charge - idle * (to - from),
                    up_fall - up_rise, dn_fall - dn_rise, flag } }' "$waves" "$run"
}

# Write the pump with vctrl floating from vref_hi: hold, then each acquisition input in turn
char_float_deck() {
    local deck=$1 stop=$2
    {
        char_deck_head "Pump hold and acquisition"
        char_pump_circuit "" \
            "pwl(0 0 40.5n 0 40.52n $SIGNOFF_VDD 48.5n $SIGNOFF_VDD 48.52n 0)" \
            "pwl(0 0 48.6n 0 48.62n $SIGNOFF_VDD 56.6n $SIGNOFF_VDD 56.62n 0)" \
            "pwl(0 0 0.2n 0 0.22n $SIGNOFF_VDD 40.2n $SIGNOFF_VDD 40.22n 0)"
        cat <<DECK

* detector idle
Vinj inj_edge 0 dc 0
Vnat nat_edge 0 dc 0
Vwin sel_pd 0 dc 0

* start vctrl at vref_hi
.ic v(vctrl)=$char_vref_hi

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
option rshunt=1e12
let reached = 0
tran 100p $stop 0 100p
let reached = time[length(time) - 1]
echo "float_end = \$&reached"
wrdata float v(vctrl) v(vmid)
echo deck_complete
.endc
.end
DECK
    } > "$deck"
}

# Write the pump's noise into a held vctrl, idle and with UP and DN on
# With both pulses on, the dump node has no DC path, so the replica amplifier's output and the
# dump node are held at their idle levels. The amplifier is far slower than a pulse, so this is
# how the pump sees them, but the amplifier's own noise is left out of the on state.
char_pump_noise_deck() {
    local deck=$1
    {
        char_deck_head "Pump and bias noise into vctrl"
        cat <<DECK
.param cw=0.15f

* bias with the loads of its other consumers
$(char_instance Xbias bias)
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

* pump with its pulse inputs set through 1 kohm
$(char_instance Xcp charge_pump)
Cload_vhi vhi 0 1f
Cload_vlo vlo 0 1f
$(for net in up upb dn dnb; do
    level=0; [[ $net == *b ]] && level={vdd}
    echo "V$net ${net}_src 0 dc $level"
    echo "R$net ${net}_src $net 1k"
done)
$(for bit in 6 5 4 3 2 1 0; do echo "Vtrim$bit trim$bit 0 dc 0"; done)
Vhold hold 0 dc 0
Vacq_up acq_up 0 dc 0
Vacq_dn acq_dn 0 dc 0
Vpump_en pump_en 0 dc {vdd}

* held internal nodes, connected only for the on state
$(for node in $char_pump_internal; do
    echo "Vheld_$node held_$node 0 dc 0"
    echo "Rheld_$node held_$node xcp.$node 1e15"
done)

* vctrl held, its current read as a voltage
Vforce vctrl 0 dc $char_vctrl_lock ac 1
Hcurrent current 0 Vforce 1
Rcurrent current 0 1k

.control
option numdgt=12
option rshunt=1e12
ac lin 1 1e8 1e8
let cap = -imag(i(vforce)) / (2 * pi * 1e8)
echo "pump_cap \$&cap"
destroy all
op
$(for node in $char_pump_internal; do echo "let level_$node = v(xcp.$node)"; echo "echo \"idle_level $node \$&level_$node\""; done)
$(for node in $char_pump_internal; do echo "alter Vheld_$node dc = \$&level_$node"; done)
destroy all
$(char_noise_rows "v(current)" Vforce pump_row idle)
destroy all
$(for node in $char_pump_internal; do echo "alter Rheld_$node resistance = 1"; done)
alter Vup dc = $SIGNOFF_VDD
alter Vupb dc = 0
alter Vdn dc = $SIGNOFF_VDD
alter Vdnb dc = 0
$(char_noise_rows "v(current)" Vforce pump_row on)
echo deck_complete
.endc
.end
DECK
    } > "$deck"
}

# Read the pump's steady current into vctrl at vmid for each listed trim code
# The offset DAC is a steady current, so each code needs only its settled current. The codes
# step every 2 ns in one run from the operating point at code 0, and each current is the mean
# over the last 0.5 ns of its step. An operating point per code does not converge at ff_cold.
char_trim_currents() {
    local folder=$1 codes bit
    codes="0 $(for code in $char_trim_codes; do [ "$code" = 0 ] || printf '%s ' "$code"; done)"
    awk -v codes="$codes" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        n = split(codes, code, " ")
        for (b = 0; b <= 6; b++) { wave = ""; last = -1
            for (k = 1; k <= n; k++) {
                value = code[k] < 0 ? code[k] + 128 : code[k]; level = int(value / 2 ^ b) % 2 ? vdd : 0
                if (k == 1) wave = sprintf("0 %s", level)
                else wave = wave sprintf(" %.4e %s %.4e %s", (k - 1) * 2e-9, last, (k - 1) * 2e-9 + 20e-12, level)
                last = level }
            printf "trim%d pwl(%s)\n", b, wave }
        printf "stop %.4e\n", n * 2e-9 }' > "$folder/trim_waves.txt"
    {
        char_deck_head "Offset DAC currents"
        char_pump_circuit "$folder/trim_waves.txt"
        cat <<DECK

* detector idle
Vinj inj_edge 0 dc 0
Vnat nat_edge 0 dc 0
Vwin sel_pd 0 dc 0

* vctrl forced, its current the pump's
Vforce vctrl 0 dc $char_vmid

.control
option numdgt=12
option klu
option rshunt=1e12
let reached = 0
tran 20p $(awk '$1 == "stop" { print $2 }' "$folder/trim_waves.txt") 0 50p
let reached = time[length(time) - 1]
echo "trim_end \$&reached"
$(k=0; for code in $codes; do
    echo "let current = -1"
    echo "meas tran current avg i(vforce) from=$(awk -v k=$k 'BEGIN { printf "%.4e", k * 2e-9 + 1.5e-9 }') to=$(awk -v k=$k 'BEGIN { printf "%.4e", (k + 1) * 2e-9 }')"
    echo "echo \"trim_current $code \$&current\""
    k=$((k + 1))
done)
echo deck_complete
.endc
.end
DECK
    } > "$folder/trim.sp"
    run_deck "$folder" trim.sp
    awk -v stop="$(awk '$1 == "stop" { print $2 }' "$folder/trim_waves.txt")" '$1 == "trim_end" { exit !($2 >= 0.999 * stop) }' \
        "$folder/trim.log" || fail "the offset DAC run stopped early (see $folder/trim.log)"
    grep '^trim_current' "$folder/trim.log" > "$folder/trim.txt" || true
    [ "$(awk '$3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && $3 != -1' "$folder/trim.txt" | wc -l)" -eq "$(echo $char_trim_codes | wc -w)" ] \
        || fail "the offset DAC gave no current at some codes (see $folder/trim.log)"
}

# Measure the pump and detector figures
char_pump() {
    local folder=$1 slot=0.45e-9 stop
    mkdir -p "$folder"
    write_spiceinit "$folder"
    char_has_port charge_pump acq_up && char_has_port charge_pump acq_dn \
        || fail "charge_pump has no acq_up and acq_dn, so the acquisition rates cannot be measured"
    voltages="$char_vref_lo $char_vmid $char_vref_hi"

    # Windows at vmid at zero error and at 6 ps of each sign, trim code 0
    printf '%s 0\n' 0 -6e-12 6e-12 > "$folder/vmid_list.txt"
    char_windows "$folder/vmid_list.txt" "$slot" "$folder/vmid_waves.txt"
    stop=$(awk -v s="$slot" '$1 == "slot" { t = $3 } END { printf "%.4e", t + s }' "$folder/vmid_waves.txt")
    char_step "windows at vmid" char_window_run "$folder" vmid "$folder/vmid_waves.txt" "$stop" "$char_vmid" \
        "Pump windows at vmid"

    # One window at zero error at each end of the VCTRL range, at the default tolerance and 2 ps steps
    # At ff_cold the operating point at the tight tolerance spends about 100 s before it fails there.
    printf '0 0\n' > "$folder/ends_list.txt"
    char_windows "$folder/ends_list.txt" "$slot" "$folder/ends_waves.txt"
    stop=$(awk -v s="$slot" '$1 == "slot" { t = $3 } END { printf "%.4e", t + s }' "$folder/ends_waves.txt")
    char_step "window at vref_lo" char_window_run "$folder" low "$folder/ends_waves.txt" "$stop" "$char_vref_lo" \
        "Pump window at vref_lo" ends
    char_step "window at vref_hi" char_window_run "$folder" high "$folder/ends_waves.txt" "$stop" "$char_vref_hi" \
        "Pump window at vref_hi" ends
    cat "$folder/vmid.figures" "$folder/low.figures" "$folder/high.figures" > "$folder/windows.txt"

    # Offset DAC currents at vmid, one operating point a code
    char_step "offset DAC" char_trim_currents "$folder"

    # Hold and acquisition with vctrl floating
    # The acquisition currents take nanoseconds to settle, so each ramp is fitted over its last 4 ns.
    char_float_deck "$folder/float.sp" 57e-9
    char_step "hold and acquisition" run_deck "$folder" float.sp
    awk -v stop=57e-9 -v high="$char_vref_hi" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        NR == 1 { next }
        { t = $1; v = $2; last_t = t
            if (t > 0.21e-9 && t < 40.2e-9) {
                if (!start_v) { start_v = v; mid = $3 }
                d = (v - mid) / (high - mid)
                if (!t50 && d <= 0.5) t50 = t; if (!t10 && d <= 0.1) t10 = t }
            if (t > 44.5e-9 && t < 48.5e-9) { n1++; sx1 += t; sy1 += v; sxx1 += t * t; sxy1 += t * v }
            if (t > 52.6e-9 && t < 56.6e-9) { n2++; sx2 += t; sy2 += v; sxx2 += t * t; sxy2 += t * v } }
        END {
            if (failed) exit 1
            if (last_t < 0.999 * stop) bad("the hold run stopped at " last_t " s")
            if (!t50 || !t10) bad("vctrl did not settle to a tenth of its start under hold in 40 ns")
            if (n1 < 5 || n2 < 5) bad("too few points on the acquisition ramps")
            printf "hold_tau %.6e %.6e\n", (t10 - t50) / log(5), (t50 - 0.21e-9) / log(2)
            printf "acq_slope %.6e %.6e\n", (n1 * sxy1 - sx1 * sy1) / (n1 * sxx1 - sx1 * sx1), (n2 * sxy2 - sx2 * sy2) / (n2 * sxx2 - sx2 * sx2) }' \
        "$folder/float" > "$folder/float.txt" || fail "no hold or acquisition figures from $folder/float"

    # Noise of pump and bias at the lock point
    char_pump_noise_deck "$folder/pump_noise.sp"
    char_step "pump noise" run_deck "$folder" pump_noise.sp
    [ "$(grep -c '^pump_row' "$folder/pump_noise.log")" -ge 20 ] || fail "no pump noise rows (see $folder/pump_noise.log)"
}
