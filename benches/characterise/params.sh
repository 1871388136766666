# Corner parameter file

# Write the corner parameter file from the step results
char_write() {
    local folder=$1 params=$2 name
    for name in replaced_shift sel_offset; do
        char_number "$name" "$(awk -v key="$name" '$1 == key { print $2 }' "$folder/chain/window.txt")" 0 15
    done
    {
        echo "# Seiquad loop parameters at $SIGNOFF_CORNER, from the schematic blocks"
        echo "# Noise rows and ring_jitter_s are estimates from simulated sensitivities and device noise, with"
        echo "# BSIM-CMG's default flicker because the ASAP7 cards set no flicker parameters. The ring's flicker"
        echo "# is weighted by the rms of its sensitivity, an upper bound."
        echo "corner = $SIGNOFF_CORNER"
        echo "vdd_v = $SIGNOFF_VDD"
        echo "vmid_v = $char_vmid"
        echo "vref_lo_v = $char_vref_lo"
        echo "vref_hi_v = $char_vref_hi"
        echo
        echo "# free-running ring period: band, VCTRL in V, period in s"
        echo "# Every band is measured at vmid. At vref_lo and vref_hi bands$(awk '$4 == "from_ratio" && !seen[$1]++ { printf " %d", $1 }' "$folder/ring/ring_table.txt")"
        echo "# take their vmid period times the end's ratio to vmid, interpolated between the measured bands."
        awk '{ printf "ring_period %d %s %.6e\n", $1, $2, $3 }' "$folder/ring/ring_table.txt"
        echo
        echo "# pump and loop capacitor at vmid; offsets at the range ends use the charge slopes at vmid"
        grep -v '^pump_noise\|^pump_offset\|^trim_offset\|^capture\|^lock_window' "$folder/pump/pump_figures.txt"
        grep '^pump_offset' "$folder/pump/pump_figures.txt" | sort -k2,2g
        echo "# The offset DAC is a steady current, taken as an offset over a $char_ref_period s reference period."
        echo "# Trim codes between the listed ones interpolate linearly."
        grep '^trim_offset' "$folder/pump/pump_figures.txt" | sort -k2,2n
        echo
        echo "# detector and arbiter; the net pulse is UP less DN against the injected edge's lead, with"
        echo "# the window placed as at 6.4 GHz"
        grep '^capture\|^lock_window' "$folder/pump/pump_figures.txt"
        awk '{ printf "detector_pulse %.4e %.4e\n", $3, $6 - $7 }' "$folder/pump/detector.txt" | sort -k2,2g
        grep -v '^#' "$folder/arbiter/arbiter.txt"
        echo
        echo "# select window and divider pins at the lock point, in the time of the REF edge that makes"
        echo "# each ring edge; SEL of sel_code s replaces the ring edge after which the pins show"
        echo "# s + replaced_shift, and sel_offset is the register value that puts SEL on the last edge"
        echo "# the pins had counted at REF, which REF trails by the pins' delay and never leads"
        echo "# I and Q follow the ring edge by divider_delay_s, and div_state follows the edge that raised I"
        echo "# by state_delay_s with the counter on I, and the edge that stepped the prescaler by"
        echo "# prescaler_delay_s, less whole ring periods, with the counter on the prescaler"
        grep '^window_\|^divider_delay_s\|^state_delay_s\|^prescaler_delay_s\|^replaced_shift\|^sel_offset' "$folder/chain/window.txt" | awk '{ printf "%s = %s\n", $1, $2 }'
        echo "# with REF high across the window's opening, whether the ring stops until REF falls, and if so"
        echo "# the next two ring edges and the detector window's end after the fall, and the REF fall that the"
        echo "# select watchdog stands for, after the edge at the opening, while REF stays high"
        grep '^ref_high_stall\|^stall_' "$folder/chain/window.txt" | awk '{ printf "%s = %s\n", $1, $2 }'
        echo
        echo "# injection stage at the lock point, the ring alone: the stretch of the half period after an"
        echo "# injected edge and the transfer k at zero error, and the shift of the ring's later edges against"
        echo "# a full reset over the injection error t_natural - t_injected, in s; the delay of the injected"
        echo "# edge after REF against its delay at zero error, over REF's error t_natural - t_REF, in s; the"
        echo "# replica offset is t_nat_edge - t_inj_edge with SEL low, the largest of bands 0 and 15 and the"
        echo "# lock band"
        awk -v guard="$char_injection_guard" 'NR > 1 && $5 == 1 { held = held sprintf(" %.1f", $1 * 1e12) }
            END { if (held != "") printf "# The window was widened %g ps about the injected edge at errors of%s ps.\n", guard * 1e12, held }' \
            "$folder/injection/shift_table.txt"
        grep -v '^injection_shift' "$folder/injection/injection.txt"
        grep '^injection_shift' "$folder/injection/injection.txt"
        echo
        echo "# noise at the lock point, ring in dBc/Hz and pump in A^2/Hz"
        awk '$1 == "ring_jitter_s" { printf "ring_jitter_s = %s\n", $2 } $1 == "ring_noise" { print }' "$folder/noise/ring_spectrum.txt"
        grep '^pump_noise' "$folder/pump/pump_figures.txt"
        if [ -f "$folder/reference/reference_noise.txt" ]; then
            echo "# reference receiver and reference branch, white jitter an edge in s and the edge timing's"
            echo "# one-sided density in s^2/Hz"
            cat "$folder/reference/reference_noise.txt"
        fi
    } > "$params"
    char_check_params "$params"
}

# Check that the parameter file holds every key once, as a number, and every table
char_check_params() {
    awk '
        function bad(message) { print "error: " FILENAME ": " message > "/dev/stderr"; failed = 1; exit 1 }
        /^#/ || NF == 0 { next }
        $2 == "=" { if (NF != 3) bad("cannot read " $0); if ($1 in key) bad("repeated key " $1); key[$1] = $3
            if ($1 != "corner" && $3 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) bad($1 " is not a number: " $3); next }
        { rows[$1]++; for (i = 2; i <= NF; i++) if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) bad("unread row " $0) }
        END {
            if (failed) exit 1
            n = split("corner vdd_v vmid_v vref_lo_v vref_hi_v pump_gain_up_v_per_s pump_gain_dn_v_per_s pump_on_s " \
                "loop_capacitance_f acq_rate_up_v_per_s acq_rate_dn_v_per_s leak_v_per_s hold_tau_s capture_early_s " \
                "capture_late_s lock_window_early_s lock_window_late_s arbiter_offset_s arbiter_offset_raw_s " \
                "ring_jitter_s divider_delay_s state_delay_s prescaler_delay_s sel_offset replaced_shift window_early_s window_late_s ref_high_stall " \
                "injection_stretch_s injection_transfer replica_offset_s", need, " ")
            for (i = 1; i <= n; i++) if (!(need[i] in key)) bad("no key " need[i])
            if (rows["ring_period"] < 48 || rows["pump_offset"] < 3 || rows["trim_offset"] < 5 || rows["detector_pulse"] < 10 \
                || rows["ring_noise"] < 10 || rows["pump_noise"] < 10 || rows["injection_shift"] < 9) bad("a table is short") }' "$1" \
        || fail "the parameter file $1 is incomplete"
}
