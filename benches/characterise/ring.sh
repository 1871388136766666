# Ring period table and lock point

# Measure free-running ring periods at a list of points into TABLE as "band vctrl_v period_s"
# Each point is a line "band vctrl_v expected_period_s", or xFACTOR for the last period times
# FACTOR. The run starts from zero with the ring nodes set apart and times the second period,
# by which the ring has settled to 0.001%, at 50 steps a period. A point that has not reached
# its third rise is run again twice as long.
char_ring_points() {
    local folder=$1 name=$2 points=$3 table=$4 half
    half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')
    mkdir -p "$folder"
    write_spiceinit "$folder"
    {
        char_deck_head "Ring periods"
        char_ring_circuit "$char_vmid" 0
        ring_start
        echo
        echo ".control"
        echo "option klu"
        while read -r band volts expected; do
            local bit level
            echo "alter Vctl dc = $volts"
            for bit in 3 2 1 0; do
                if (( (band >> bit) & 1 )); then level=$SIGNOFF_VDD; else level=0; fi
                echo "alter Vband$bit dc = $level"
            done
            case $expected in
                x*) echo "let expected = last * ${expected#x}" ;;
                *) echo "let expected = $expected" ;;
            esac
            cat <<CONTROL
let step = expected / 50
let stop = 3.3 * expected
let done = 0
while done < 2
  tran \$&step \$&stop 0 \$&step uic
  let second = -1
  let third = -1
  meas tran second when v(xring.feedback)=$half rise=2
  meas tran third when v(xring.feedback)=$half rise=3
  let ok = (third gt second) * (second gt 0)
  let period = third - second
  set ok_text = "\$&ok"
  set period_text = "\$&period"
  setplot const
  destroy all
  let ok = \$ok_text
  if ok gt 0.5
    echo "point $band $volts \$period_text"
    let last = \$period_text
    let done = 3
  else
    echo "point_retry $band $volts"
    let stop = 2 * stop
    let done = done + 1
  end
end
CONTROL
        done < "$points"
        echo "echo deck_complete"
        echo ".endc"
        echo ".end"
    } > "$folder/$name.sp"
    run_deck "$folder" "$name.sp"
    ! grep -q 'Timestep too small\|simulation(s) aborted' "$folder/$name.log" || fail "a ring transient stopped early (see $folder/$name.log)"
    sed -n 's/^point //p' "$folder/$name.log" > "$table"
    [ "$(wc -l < "$table")" -eq "$(wc -l < "$points")" ] || fail "the ring gave $(wc -l < "$table") of $(wc -l < "$points") periods (see $folder/$name.log)"
    local retries
    retries=$(grep -c '^point_retry' "$folder/$name.log" || true)
    [ "$retries" -eq 0 ] || echo "# $retries ring points were run again for a third rise"
}

# Print the VCTRL where a band's period, a quadratic through three points of TABLE, meets the
# target, and the period's slope there
char_quadratic_root() {
    awk -v band="$1" -v f="$char_target_hz" '
        $1 == band { n++; x[n] = $2; y[n] = $3 }
        END { if (n != 3) exit 1
            target = 1 / f
            for (v = x[1] - 0.03; v <= x[3] + 0.03; v += 1e-5) {
                t = 0; d = 0
                for (i = 1; i <= 3; i++) { l = 1; dl = 0
                    for (j = 1; j <= 3; j++) if (j != i) {
                        dl = dl * (v - x[j]) / (x[i] - x[j]) + l / (x[i] - x[j]); l *= (v - x[j]) / (x[i] - x[j]) }
                    t += y[i] * l; d += y[i] * dl }
                if (t <= target) { if (!(d < 0)) exit 1; printf "%.5f %.6e\n", v, d; exit 0 } }
            exit 1 }' "$2"
}

# Measure every band at vmid and the range ends where the model needs them, and find the lock point
# The ends are measured at bands 0, 5, 10 and 15 and at the lock band and its neighbours. Elsewhere
# the period at an end is the band's own period at vmid times the end's ratio to vmid, interpolated
# between measured bands. That ratio moves by under 0.1% a band.
char_ring() {
    local folder=$1
    local table=$folder/ring_table.txt
    mkdir -p "$folder"
    bias_levels "$folder"
    char_vref_lo=$(figure vref_lo "$folder/bias_levels.txt")
    char_vmid=$(figure vmid "$folder/bias_levels.txt")
    char_vref_hi=$(figure vref_hi "$folder/bias_levels.txt")
    char_number vref_lo "$char_vref_lo" 0 "$SIGNOFF_VDD"
    char_number vmid "$char_vmid" "$char_vref_lo" "$char_vref_hi"
    char_number vref_hi "$char_vref_hi" 0 "$SIGNOFF_VDD"

    # Run every band at vmid, each expected a band step faster than the last
    local slowest
    slowest=$(ring_span)
    slowest=${slowest% *}
    awk -v v="$char_vmid" -v f="$slowest" 'BEGIN { printf "0 %s %.4e\n", v, 1 / (f * 1e9); for (b = 1; b <= 15; b++) printf "%d %s x0.95\n", b, v }' \
        > "$folder/middle_points.txt"
    char_ring_points "$folder" middle "$folder/middle_points.txt" "$folder/middle.txt"

    # Take the band nearest the target at vmid, then measure the ends of it, its neighbours and the spread bands
    char_band=$(awk -v f="$char_target_hz" '{ d = $3 * f - 1; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $1 } } END { print band }' \
        "$folder/middle.txt")
    awk -v lock="$char_band" -v lo="$char_vref_lo" -v hi="$char_vref_hi" '
        { period[$1] = $3 }
        END { split("0 5 10 15", spread, " "); for (k in spread) want[spread[k]] = 1
            for (b = lock - 1; b <= lock + 1; b++) if (b >= 0 && b <= 15) want[b] = 1
            for (b = 0; b <= 15; b++) if (b in want) printf "%d %s %.4e\n%d %s x0.9\n", b, lo, period[b] * 1.08, b, hi }' \
        "$folder/middle.txt" > "$folder/end_points.txt"
    char_ring_points "$folder" ends "$folder/end_points.txt" "$folder/ends.txt"

    # Fill in the ends of the other bands from the measured ratios
    awk -v lo="$char_vref_lo" -v mid="$char_vmid" -v hi="$char_vref_hi" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        FNR == 1 { file++ }
        file == 1 { middle[$1] = $3; next }
        { end = ($2 == lo) ? 0 : 1; period[$1, end] = $3; measured[$1] = 1 }
        END {
            if (failed) exit 1
            for (b = 0; b <= 15; b++) if (!(b in middle)) bad("no vmid period for band " b)
            for (b = 0; b <= 15; b++) {
                printf "%d %s %.6e measured\n", b, mid, middle[b]
                for (end = 0; end <= 1; end++) {
                    volts = end ? hi : lo
                    if (b in measured) { printf "%d %s %.6e measured\n", b, volts, period[b, end]; continue }
                    below = b; while (!(below in measured)) below--
                    above = b; while (!(above in measured)) above++
                    ratio_below = period[below, end] / middle[below]; ratio_above = period[above, end] / middle[above]
                    ratio = ratio_below + (ratio_above - ratio_below) * (b - below) / (above - below)
                    printf "%d %s %.6e from_ratio\n", b, volts, middle[b] * ratio } }
            }' "$folder/middle.txt" "$folder/ends.txt" | sort -k1,1n -k2,2g > "$table" \
        || fail "no ring table from $folder"
    [ "$(wc -l < "$table")" -eq 48 ] || fail "the ring table has $(wc -l < "$table") rows, not 48"

    # Guess the lock point from the band's quadratic through its three points, then measure
    # around the guess and solve the quadratic through those points. The band's curve bends
    # enough between vref_lo and vmid to put the first guess 25 mV off.
    local guess
    guess=$(char_quadratic_root "$char_band" "$table") \
        || fail "band $char_band does not reach $char_target_hz Hz between vref_lo and vref_hi (see $table)"
    awk -v band="$char_band" -v v="${guess% *}" -v lo="$char_vref_lo" -v hi="$char_vref_hi" -v f="$char_target_hz" 'BEGIN {
        for (k = -1; k <= 1; k++) { x = v + 0.02 * k; if (x < lo) x = lo; if (x > hi) x = hi
            printf "%d %.5f %.4e\n", band, x, 1 / f } }' > "$folder/near_points.txt"
    char_ring_points "$folder" near "$folder/near_points.txt" "$folder/near.txt"
    guess=$(char_quadratic_root "$char_band" "$folder/near.txt") \
        || fail "no lock point of band $char_band near ${guess% *} V (see $folder/near.txt)"

    # Keep the points near the lock in the table, apart from any on a row already there
    awk 'FNR == 1 { file++ } file == 1 { seen[$1, $2 + 0] = 1; print; next }
         { for (x in seen) { split(x, key, SUBSEP); d = key[2] - $2; if (key[1] == $1 && d < 1e-3 && d > -1e-3) next }
           printf "%d %s %.6e measured\n", $1, $2, $3 }' "$table" "$folder/near.txt" | sort -k1,1n -k2,2g > "$folder/table.new"
    mv "$folder/table.new" "$table"

    # Solve again through the three measured points of the band nearest that answer
    awk -v band="$char_band" -v v="${guess% *}" '$1 == band && $4 == "measured" { d = $2 - v; print (d < 0 ? -d : d), $0 }' "$table" \
        | sort -g | head -n 3 | cut -d' ' -f2- | sort -k2,2g > "$folder/lock_points.txt"
    read -r char_vctrl_lock char_period_slope < <(char_quadratic_root "$char_band" "$folder/lock_points.txt") \
        || fail "no lock point of band $char_band near ${guess% *} V (see $folder/lock_points.txt)"
    char_number "lock VCTRL" "$char_vctrl_lock" "$char_vref_lo" "$char_vref_hi"
    echo "# lock point: band $char_band at $char_vctrl_lock V, dT/dV $char_period_slope s/V"
}
