# Injection stage transfer and replica offset

# Injection errors aimed at, t_natural - t_injected in s, and the span the sweep must cover
# The aim holds near zero error only. At ss_hot, band 14 and 0.27 V an edge aimed 23 ps early
# came 18.65 ps early, so the sweep aims 28 ps out at both ends.
char_injection_errors="-28e-12 -23e-12 -17.5e-12 -12e-12 -6.5e-12 -1e-12 1e-12 6.5e-12 12e-12 17.5e-12 23e-12 28e-12"
char_injection_span=20e-12

# Least time from the injected edge to the window's opening and to its close
char_injection_guard=5e-12

# Integration step, and the period after the injected edge whose shift is taken
# The outermost errors run one period more to show that the shift has settled.
char_injection_step=${CHAR_INJECTION_STEP:-1p}
char_injection_edge=3

# Print a ring deck up to its control lines, with REF and SEL as pulses to be placed by alter
char_injection_deck() {
    local title=$1 band=$2 vctrl=$3
    char_deck_head "$title"
    char_ring_circuit "$vctrl" "$band" "" \
        "pulse(0 {vdd} 10n $char_edge_time $char_edge_time 2n 20n)" \
        "pulse(0 {vdd} 10n $char_edge_time $char_edge_time 50p 20n)"
    ring_start
    cat <<DECK

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
DECK
}

# Print the control lines that set the band code
char_injection_band() {
    local band=$1 bit level
    for bit in 3 2 1 0; do
        if (( (band >> bit) & 1 )); then level=$SIGNOFF_VDD; else level=0; fi
        echo "alter Vband$bit dc = $level"
    done
}

# Print the alter line of a pulse source that rises at START and falls at END, both in s
char_injection_pulse() {
    awk -v name="$1" -v start="$2" -v end="$3" -v vdd="$SIGNOFF_VDD" -v ramp="$char_edge_time" 'BEGIN {
        printf "alter @%s[pulse] = [ 0 %s %.6e %.6e %.6e %.6e 2e-8 ]\n", name, vdd, start, ramp, ramp, end - start - ramp }'
}

# Print the control lines that run the ring from zero until nat_edge has risen three times
# The run is checked every period and ends 20 ps after that rise. The first rise is the start-up's.
char_injection_three_rises() {
    local period=$1
    cat <<CONTROL
delete all
stop when time > $(awk -v p="$period" 'BEGIN { printf "%.4e", 3 * p }')
tran 1p 10n 0 $char_injection_step uic
let third = -1
meas tran third when v(nat_edge)=$half rise=3
let tries = 0
while third < 0 and tries < 12
  let tries = tries + 1
  let next = time[length(time) - 1] + $period
  set next = "\$&next"
  delete all
  stop when time > \$next
  resume
  let third = -1
  meas tran third when v(nat_edge)=$half rise=3
end
if third > 0
  let next = third + 20e-12
  set next = "\$&next"
  delete all
  stop when time > \$next
  resume
end
CONTROL
}

# Read a value that a deck echoed as "name value", which must be a positive time
char_injection_value() {
    local name=$1 log=$2 value
    value=$(awk -v name="$name" '$1 == name { print $2 }' "$log" | tail -n 1)
    char_number "$name in $log" "$value" 1e-13 1e-8
    echo "$value"
}

# Sweep the reference edge about the natural edge of the ring alone and measure how the ring's
# later edges move, and the replica's natural edge against the injected one with SEL low at
# bands 0 and 15 and the lock band, all at the lock VCTRL
# char_injection FOLDER BAND VCTRL WINDOW_EARLY_S WINDOW_LATE_S
# The replaced edge is the first fall of inject after 1.25 ring periods, by which the ring has
# settled to 0.001%. The shift is taken two periods after it, where it has settled to 0.001 ps at
# tt, while the first period after it is still up to 0.6 ps away.
char_injection() {
    local folder=$1 band=$2 vctrl=$3 early=$4 late=$5
    local half period from natural natural_period offset other
    char_number "window early" "$early" 0 1e-10
    char_number "window late" "$late" 0 1e-10
    char_need_net ring inject
    mkdir -p "$folder"
    write_spiceinit "$folder"
    half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')
    period=$(awk -v f="$char_target_hz" 'BEGIN { printf "%.6e", 1 / f }')
    from=$(awk -v p="$period" 'BEGIN { printf "%.4e", 1.25 * p }')

    # Run free with SEL low at the lock band, then at the end bands for the replica
    # The lock band's run halts at the replaced edge to set its end one period past the last
    # period that the sweep reads.
    {
        char_injection_deck "Ring free-running for the injection sweep" "$band" "$vctrl"
        cat <<CONTROL
stop when time > $(awk -v f="$from" -v p="$period" 'BEGIN { printf "%.4e", f + p + 30e-12 }')
tran 1p 10n 0 $char_injection_step uic
let natural = -1
meas tran natural when v(xring.inject)=$half fall=1 td=$from
if natural > 0
  let next = natural + $((char_injection_edge + 1)) * $period + 45e-12
  set next = "\$&next"
  delete all
  stop when time > \$next
  resume
end
let following = -1
meas tran following when v(xring.inject)=$half fall=2 td=$from
echo "natural_edge \$&natural"
let natural_period = following - natural
echo "natural_period \$&natural_period"
wrdata natural.txt v(xring.inject) v(inj_edge) v(nat_edge)
CONTROL
        printf 'band wave\n%s natural.txt\n' "$band" > "$folder/bands.txt"
        for other in 0 15; do
            [ "$other" != "$band" ] || continue
            char_injection_band "$other"
            char_injection_three_rises "$period"
            echo "wrdata band$other.txt v(inj_edge) v(nat_edge)"
            printf '%s band%s.txt\n' "$other" "$other" >> "$folder/bands.txt"
        done
        printf 'echo deck_complete\n.endc\n.end\n'
    } > "$folder/natural.sp"
    run_deck "$folder" natural.sp
    check_finished "$folder" natural.sp
    natural=$(char_injection_value natural_edge "$folder/natural.log")
    natural_period=$(char_injection_value natural_period "$folder/natural.log")
    awk -v t="$natural_period" -v p="$period" 'BEGIN { exit !(t > 0.98 * p && t < 1.02 * p) }' \
        || fail "the ring runs at a period of $natural_period s at band $band and $vctrl V, not near $period s"
    "$bin/replica_offset" --runs "$folder/bands.txt" --inj "v(inj_edge)" --nat "v(nat_edge)" --threshold "$half" \
        > "$folder/replica.txt" || fail "no replica offset from $folder/bands.txt"

    # Place the window at the injection stage, where the detector's edges add the replica offset
    local open close
    offset=$(awk -v band="$band" '$1 == "#" && $2 == "band" && $3 == band ":" { printf "%.4e", $4 * 1e-12 }' "$folder/replica.txt")
    char_number "replica offset at the lock band" "$offset" -20e-12 20e-12
    open=$(awk -v t="$natural" -v e="$early" -v o="$offset" 'BEGIN { printf "%.6e", t - e + o }')
    close=$(awk -v t="$natural" -v l="$late" -v o="$offset" 'BEGIN { printf "%.6e", t + l + o }')

    # Time SEL's rise to the opening, SEL's fall to the close with REF low, and REF to inject,
    # at a 3 ps step from guessed places, each run going on 100 ps past its guess because the
    # close waits for the release latch's delay chain
    local guess_open=38e-12 guess_close=34e-12 guess_reference=50e-12 select_start select_end
    select_start=$(awk -v t="$open" -v d="$guess_open" 'BEGIN { printf "%.6e", t - d }')
    select_end=$(awk -v t="$close" -v d="$guess_close" 'BEGIN { printf "%.6e", t - d }')
    {
        char_injection_deck "Select and reference delays of the injection stage" "$band" "$vctrl"
        char_injection_pulse vsel "$select_start" "$select_end"
        local run reference_start edge timed
        for run in opening close reference; do
            case $run in
                opening)
                    reference_start=$(awk -v t="$select_start" 'BEGIN { printf "%.6e", t - 100e-12 }')
                    edge=$open timed=$select_start ;;
                close)
                    reference_start=10e-9 edge=$close timed=$select_end ;;
                reference)
                    reference_start=$(awk -v t="$natural" -v d="$guess_reference" 'BEGIN { printf "%.6e", t - d }')
                    edge=$natural timed=$reference_start ;;
            esac
            char_injection_pulse vref "$reference_start" 2e-9
            cat <<CONTROL
tran 3p $(awk -v t="$edge" 'BEGIN { printf "%.4e", t + 100e-12 }') 0 3p uic
let edge = -1
meas tran edge when v(xring.inject)=$half fall=1 td=$select_start
let delay = edge - $timed
if edge > 0
  echo "${run}_delay \$&delay"
end
CONTROL
        done
        printf 'echo deck_complete\n.endc\n.end\n'
    } > "$folder/delays.sp"
    run_deck "$folder" delays.sp
    check_finished "$folder" delays.sp
    local opening_delay close_delay reference_delay reference_zero
    opening_delay=$(char_injection_value opening_delay "$folder/delays.log")
    close_delay=$(char_injection_value close_delay "$folder/delays.log")
    reference_delay=$(char_injection_value reference_delay "$folder/delays.log")

    # Aim REF at zero error with the window in place and at the sweep's step, by two runs and a
    # secant through them, because REF's delay moves with the error and with the window
    select_start=$(awk -v t="$open" -v d="$opening_delay" 'BEGIN { printf "%.6e", t - d }')
    select_end=$(awk -v t="$close" -v d="$close_delay" 'BEGIN { printf "%.6e", t - d }')
    {
        char_injection_deck "Reference aimed at zero injection error" "$band" "$vctrl"
        char_injection_pulse vsel "$select_start" "$select_end"
        cat <<CONTROL
let reference_start = $natural - $reference_delay
foreach aim first second
  set reference_start = "\$&reference_start"
  alter @vref[pulse] = [ 0 $SIGNOFF_VDD \$reference_start $char_edge_time $char_edge_time 2e-9 2e-8 ]
  tran 1p $(awk -v t="$natural" 'BEGIN { printf "%.4e", t + 25e-12 }') 0 $char_injection_step uic
  let edge = -1
  meas tran edge when v(xring.inject)=$half fall=1 td=$select_start
  echo "aim_\$aim \$reference_start \$&edge"
  let reference_start = \$reference_start + $natural - edge
end
echo deck_complete
.endc
.end
CONTROL
    } > "$folder/aim.sp"
    run_deck "$folder" aim.sp
    check_finished "$folder" aim.sp
    reference_zero=$(awk -v t="$natural" '
        $1 == "aim_first" { s1 = $2; e1 = $3 } $1 == "aim_second" { s2 = $2; e2 = $3 }
        END { if (!(e1 > 0 && e2 > 0)) exit 1
            slope = (s2 - s1 > 0.05e-12 || s1 - s2 > 0.05e-12) ? (e2 - e1) / (s2 - s1) : 1
            if (!(slope > 0.3 && slope < 3)) exit 1
            printf "%.6e\n", s2 + (t - e2) / slope }' "$folder/aim.log") \
        || fail "REF does not move the injected edge as it should (see $folder/aim.log)"

    # Sweep the reference edge, widening the window about any edge that comes too near its
    # opening or its close, so that the sweep measures the stage over the whole span where the
    # window itself would cut it short (the window's reach is the search bench's sel_margin and
    # the loop's lock rows)
    # The shift is read three periods after the injected edge, because a large error still moves
    # the second period by up to 1.3 ps at tt.
    echo "wave held" > "$folder/runs.txt"
    {
        char_injection_deck "Injection sweep" "$band" "$vctrl"
        local error index=0 count injected opening closing held stop
        count=$(echo $char_injection_errors | wc -w)
        for error in $char_injection_errors; do
            index=$((index + 1))
            stop=$(awk -v t="$natural" -v p="$period" -v n="$char_injection_edge" -v outer=$((index == 1 || index == count)) \
                'BEGIN { printf "%.4e", t + (n + outer) * p + 45e-12 }')
            read -r injected opening closing held < <(awk -v t="$natural" -v e="$error" -v o="$open" -v c="$close" \
                -v g="$char_injection_guard" 'BEGIN {
                x = t - e; early = x - g < o; late = x + g > c
                printf "%.6e %.6e %.6e %d\n", x, early ? x - g : o, late ? x + g : c, early || late }')
            char_injection_pulse vsel "$(awk -v o="$opening" -v d="$opening_delay" 'BEGIN { printf "%.6e", o - d }')" \
                "$(awk -v c="$closing" -v d="$close_delay" 'BEGIN { printf "%.6e", c - d }')"
            char_injection_pulse vref "$(awk -v s="$reference_zero" -v e="$error" 'BEGIN { printf "%.6e", s - e }')" 2e-9
            echo "tran 1p $stop 0 $char_injection_step uic"
            echo "wrdata run$index.txt v(xring.inject)"
            echo "run$index.txt $held" >> "$folder/runs.txt"
        done
        printf 'echo deck_complete\n.endc\n.end\n'
    } > "$folder/sweep.sp"
    run_deck "$folder" sweep.sp
    check_finished "$folder" sweep.sp
    "$bin/injection_shift" --wave "$folder/natural.txt" --runs "$folder/runs.txt" --node "v(xring.inject)" \
        --threshold "$half" --from "$(awk -v t="$natural" -v p="$period" 'BEGIN { printf "%.6e", t - p / 2 }')" \
        --edge "$char_injection_edge" --span "$char_injection_span" \
        --table "$folder/shift_table.txt" > "$folder/shift.txt" || fail "no injection shift from $folder/runs.txt"
    [ "$(figure settle_points "$folder/shift.txt")" -ge 2 ] || fail "the outermost runs did not reach the period after the shift's"
    char_number "width of the sweep's segment at zero error in ps" "$(figure zero_segment_ps "$folder/shift.txt")" 0 4
    awk -v limit=0.05 '$1 == "settle_ps" && !($3 <= limit) { exit 1 }' "$folder/shift.txt" \
        || fail "the shift moves by $(figure settle_ps "$folder/shift.txt") ps from period $char_injection_edge to $((char_injection_edge + 1)) after the injected edge"

    # Pair each aimed error with the error it gave, both in rising order, for the delay from REF
    # to the injected edge against its delay at zero error
    awk -v aims="$char_injection_errors" 'BEGIN { n = split(aims, aim, " ") }
        NR > 1 { i++; printf "injection_delay %.4e %.4e\n", aim[i], aim[i] - $1 }
        END { if (i != n) exit 1 }' "$folder/shift_table.txt" > "$folder/delay.txt" \
        || fail "the sweep's table in $folder does not hold one row for each aimed error"

    # Write the parameter lines and the figures
    {
        echo "injection_stretch_s = $(awk '$1 == "stretch_ps" { printf "%.4e", $3 * 1e-12 }' "$folder/shift.txt")"
        echo "injection_transfer = $(figure transfer "$folder/shift.txt")"
        cat "$folder/delay.txt"
        awk 'NR > 1 { printf "injection_shift %.4e %.4e\n", $1, $2 }' "$folder/shift_table.txt"
        echo "replica_offset_s = $(figure replica_offset_s "$folder/replica.txt")"
    } > "$folder/injection.txt"
    {
        echo "stretch_ps = $(figure stretch_ps "$folder/shift.txt")"
        echo "transfer_max = $(figure transfer_max "$folder/shift.txt")"
        echo "replica_offset_ps = $(awk '$1 == "replica_offset_s" { printf "%.4f", $3 * 1e12 }' "$folder/replica.txt")"
    } > "$folder/figures.txt"

    # Report the sweep
    awk -v opening="$(awk -v t="$natural" -v o="$open" 'BEGIN { print (t - o) * 1e12 }')" \
        -v closing="$(awk -v t="$natural" -v c="$close" 'BEGIN { print (c - t) * 1e12 }')" '
        { value[$1] = $3 }
        END {
            printf "# injection stage: window at inject from %.1f ps before to %.1f ps after the natural edge,", opening, closing
            printf " %d errors from %.2f to %.2f ps, %d with the window widened\n", value["points"], value["error_low_ps"], value["error_high_ps"], value["held_points"]
            printf "# injection stage: transfer %.3f at zero error, largest at %.1f ps, shift settled to %.3f ps a period later\n",
                value["transfer"], value["transfer_max_at_ps"], value["settle_ps"] }' "$folder/shift.txt"
    awk 'NR > 1 { printf "# injection error %7.2f ps: shift %7.2f ps, stretch %7.2f ps%s\n", $1 * 1e12, $2 * 1e12, $3 * 1e12, $5 ? ", window widened" : "" }' \
        "$folder/shift_table.txt"
    grep '^# band' "$folder/replica.txt" | sed 's/^# band/# replica offset at band/'
}
