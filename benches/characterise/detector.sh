# Detector sweep and the pump figures

# Write a deck of the detector alone over a list of windows, loaded as by the pump and arbiter
char_detector_deck() {
    local deck=$1 waves=$2 stop=$3 tolerance=$4 step=$5
    {
        char_deck_head "Detector capture and lock window"
        cat <<DECK
.param cw=0.15f

* detector, its outputs loaded like the pump's input gates
$(char_instance Xpfd pfd a=inj_edge b=nat_edge)
$(for net in up upb dn dnb; do
    echo "N${net}_load_n ${net}_load $net 0 0 nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=2.7e-07 pdej=2.7e-07"
    echo "N${net}_load_p ${net}_load $net vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=4.32e-07 pdej=4.32e-07"
    echo "C${net}_load ${net}_load 0 0.5f"
    echo "Cw_$net $net 0 {cw*cscale}"
done)
Cload_wide wide 0 1f
Cload_arb_a inj_edge 0 1f
Cload_arb_b nat_edge 0 1f
Cload_arb_w sel_pd 0 1f

* edges and detector window
Vinj inj_src 0 $(awk '$1 == "inj" { sub(/^inj /, ""); print }' "$waves")
Rinj inj_src inj_edge 300
Vnat nat_src 0 $(awk '$1 == "nat" { sub(/^nat /, ""); print }' "$waves")
Rnat nat_src nat_edge 300
Vwin win_src 0 $(awk '$1 == "win" { sub(/^win /, ""); print }' "$waves")
Rwin win_src sel_pd 300

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
$tolerance
let reached = 0
tran 10p $stop 0 $step
let reached = time[length(time) - 1]
echo "windows_end = \$&reached"
let none = 0 * time
wrdata detector none v(up) v(dn) v(wide)
echo deck_complete
.endc
.end
DECK
    } > "$deck"
}

# Sweep the detector alone over errors of both signs, for its capture range and wide flag
char_detector() {
    local folder=$1 slot stop
    mkdir -p "$folder"
    write_spiceinit "$folder"
    awk 'BEGIN { printf "0 0\n"; for (e = 5; e <= 11; e++) printf "%g 0\n%g 0\n", e * 1e-12, -e * 1e-12
                 for (e = 14; e <= 22; e += 4) printf "%g 0\n", e * 1e-12
                 for (e = 30; e <= 78; e += 8) printf "%g 0\n", e * 1e-12
                 for (e = 16; e <= 76; e += 15) printf "%g 0\n", -e * 1e-12 }' > "$folder/detector_list.txt"
    slot=$(awk -v w="$char_width" 'BEGIN { printf "%.4e", 0.45e-9 + w }')
    char_windows "$folder/detector_list.txt" "$slot" "$folder/detector_waves.txt"
    stop=$(awk -v s="$slot" '$1 == "slot" { t = $3 } END { printf "%.4e", t + s }' "$folder/detector_waves.txt")

    # Run from zero at a relative tolerance of 1e-4, or where that fails at the default one with 2 ps
    # steps. The operating point of the detector alone does not converge at ff_cold, so the run
    # starts from zero and its first window, which settles the flops, is left out.
    char_detector_deck "$folder/detector.sp" "$folder/detector_waves.txt" "$stop" "option reltol=1e-4" "5p uic"
    (cd "$folder" && ngspice -b detector.sp > detector.log 2>&1) || true
    if ! awk -v stop="$stop" '$1 == "windows_end" { ok = $3 >= 0.999 * stop } END { exit !ok }' "$folder/detector.log"; then
        echo "# detector taken at the default tolerance, as the run at the tight one stopped early"
        char_detector_deck "$folder/detector.sp" "$folder/detector_waves.txt" "$stop" "" "2p uic"
        run_deck "$folder" detector.sp
    fi
    char_window_figures "$folder/detector_waves.txt" "$folder/detector" 0 "$stop" | sed -n 's/^window/detector/p' \
        | awk '$2 > 1' > "$folder/detector.txt" || fail "no detector windows"
}

# Turn the pump and detector runs into the corner's figures
# Charges, currents and the ring's gate current are into vctrl. Every per-second figure uses the
# loop capacitance, the pump's own from its floating run plus the ring's control gate.
char_pump_figures() {
    local folder=$1
    cat "$folder/windows.txt" "$folder/float.txt" "$folder/detector.txt" "$folder/trim.txt" \
        <(grep '^pump_row\|^pump_cap' "$folder/pump_noise.log") \
        | awk -v vmid="$char_vmid" -v ring_load="$char_ring_load" -v ring_gate="$char_ring_gate" \
              -v ref_period="$char_ref_period" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        function num(x) { if (x !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) bad("unread value " x); return x + 0 }

        # Zero of a charge curve through three windows, ends extended with their slopes
        function zero(q_neg, q0, q_pos, shift) {
            q_neg += shift; q0 += shift; q_pos += shift
            if (q0 > 0) return -q0 / ((q0 - q_neg) / 6e-12)
            return -q0 / ((q_pos - q0) / 6e-12) }

        $1 == "window" && $5 == 0 { v = $2; charge[v, num($4)] = num($6); volts[v] = 1
            if ($4 == 0) { up_w[v] = num($7); dn_w[v] = num($8) } }
        $1 == "trim_current" { trim_i[num($2)] = num($3) }
        $1 == "idle" { idle[$2] = num($3) }
        $1 == "pump_cap" { pump_cap = num($2) }
        $1 == "hold_tau" { tau = num($2); tau_start = num($3) }
        $1 == "acq_slope" { slope_up = num($2); slope_dn = num($3) }
        $1 == "detector" { e = num($3); n_det++; det_e[n_det] = e; det_up[n_det] = num($6); det_dn[n_det] = num($7); det_wide[n_det] = num($8) }
        $1 == "pump_row" { noise[$2, num($3)] = num($4); freq[num($3)] = 1 }
        END {
            if (failed) exit 1

            # Loop capacitance, the pump at 100 MHz and the ring control gate
            if (!(pump_cap > 0.1e-12 && pump_cap < 100e-12)) bad("the pump reads " pump_cap " F at vctrl")
            cap = pump_cap + ring_load
            printf "loop_capacitance_f = %.4e\n", cap

            # Gains and on-time at vmid
            if (!((vmid, 6e-12) in charge)) bad("no offset windows at vmid")
            i_up = (charge[vmid, 6e-12] - charge[vmid, 0]) / 6e-12; i_dn = (charge[vmid, 0] - charge[vmid, -6e-12]) / 6e-12
            if (!(i_up > 0 && i_dn > 0)) bad("the pump charge does not rise with the error")
            printf "pump_gain_up_v_per_s = %.4e\npump_gain_dn_v_per_s = %.4e\n", i_up / cap, i_dn / cap
            on = (up_w[vmid] + dn_w[vmid]) / 2
            if (!(on > 5e-12 && on < 200e-12)) bad("the pulses at zero error last " on " s")
            printf "pump_on_s = %.4e\n", on

            # Acquisition, leakage and hold
            if (!(slope_up > 0 && slope_dn < 0)) bad("the acquisition ramps go the wrong way")
            printf "acq_rate_up_v_per_s = %.4e\nacq_rate_dn_v_per_s = %.4e\n", (slope_up * pump_cap - idle[vmid]) / cap, -(slope_dn * pump_cap - idle[vmid]) / cap
            printf "leak_v_per_s = %.4e\n", (idle[vmid] + ring_gate) / cap
            if (!(tau > 0) || tau / tau_start > 1.3 || tau_start / tau > 1.3)
                bad(sprintf("hold settles with %.3g s to half and %.3g s after, not as one exponential", tau_start, tau))
            printf "hold_tau_s = %.4e\n", tau * cap / pump_cap

            # Static offset against vctrl, and its change with trim at vmid
            # A steady current I into vctrl balances the window charge Q at the error where
            # Q + I T_ref = 0. The idle current at vmid is in leak_v_per_s, so each offset takes
            # only the change of the idle current from vmid. At the range ends only the zero-error
            # window is run, so its charge is turned into an offset with the slopes found at vmid.
            for (v in volts) printf "pump_offset %s %.4e\n", v, zero(charge[vmid, -6e-12] - charge[vmid, 0], 0, charge[vmid, 6e-12] - charge[vmid, 0], charge[v, 0] + (idle[v] - idle[vmid]) * ref_period)
            if (!(0 in trim_i)) bad("no offset DAC current at code 0")
            slope = (charge[vmid, 6e-12] - charge[vmid, -6e-12]) / 12e-12
            for (c in trim_i) printf "trim_offset %d %.4e\n", c, -(trim_i[c] - trim_i[0]) * ref_period / slope

            # Capture range and lock window from the detector sweep, each sign in rising size
            # An error counts as captured while the pulse difference has its sign and stays within
            # a quarter of its size. Past that the earlier edge is cut at the window and the pump
            # gives a fixed pulse, which the loop model treats as an edge that was not seen.
            for (side = 1; side >= -1; side -= 2) {
                n = 0
                for (k = 1; k <= n_det; k++) if (det_e[k] * side > 0) {
                    n++; size[n] = det_e[k] * side; net = (det_up[k] - det_dn[k]) * side; flag[n] = det_wide[k]
                    if (flag[n] < 0) bad("the wide flag of the detector window at " det_e[k] " s was not read")
                    right[n] = net > 0 && (net - size[n] <= 0.25 * size[n] && size[n] - net <= 0.25 * size[n])
                    for (j = n; j > 1 && size[j] < size[j - 1]; j--) {
                        x = size[j]; size[j] = size[j - 1]; size[j - 1] = x
                        x = right[j]; right[j] = right[j - 1]; right[j - 1] = x
                        x = flag[j]; flag[j] = flag[j - 1]; flag[j - 1] = x } }
                capture = 0; for (j = 1; j <= n && right[j]; j++) capture = size[j]
                name = side > 0 ? "early" : "late"
                if (j > n) printf "# every %s error of the sweep, up to %.0f ps or half a ring period, gives the right pulse\n", \
                    name, size[n] * 1e12 > "/dev/stderr"
                clear = 0; for (j = 1; j <= n; j++) if (!flag[j]) clear = j
                name = side > 0 ? "early" : "late"
                if (!capture) bad("the detector gives the wrong pulse at " size[1] " s of " name " error")
                if (!clear || clear == n) bad("the wide flag does not change across the " name " sweep")
                printf "capture_%s_s = %.4e\n", name, capture
                printf "lock_window_%s_s = %.4e\n", name, (size[clear] + size[clear + 1]) / 2 }

            # Pump noise over a reference period: white parts by duty, flicker by duty squared
            duty = on / ref_period; n_f = 0
            for (f in freq) list[++n_f] = f + 0
            for (k = 2; k <= n_f; k++) for (j = k; j > 1 && list[j] < list[j - 1]; j--) { x = list[j]; list[j] = list[j - 1]; list[j - 1] = x }
            if (n_f < 10) bad("only " n_f " pump noise frequencies")
            for (s = 1; s <= 2; s++) { state = s == 1 ? "idle" : "on"; floor_s[state] = -1
                for (k = 1; k <= n_f; k++) { d = noise[state, list[k]] ^ 2
                    if (floor_s[state] < 0 || d < floor_s[state]) { floor_s[state] = d; floor_f[state] = list[k] } } }
            for (k = 1; k <= n_f; k++) {
                f = list[k]; total = 0
                for (s = 1; s <= 2; s++) { state = s == 1 ? "idle" : "on"; weight = s == 1 ? 1 - duty : duty
                    d = noise[state, f] ^ 2; flicker = f < floor_f[state] ? d - floor_s[state] : 0
                    total += weight * (d - flicker) + weight * weight * flicker }
                printf "pump_noise %.6g %.4e\n", f, total } }' > "$folder/pump_figures.txt" \
        || fail "no pump figures from $folder"
}
