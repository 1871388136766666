# Band and tuning at the lock point
# Sourced after common.sh and ring_table.sh by the settle and loop benches.

# lock_point FOLDER FREQ_GHZ writes FOLDER/lock_point.txt with "band vctrl_v slope_s_per_v":
# the band nearest FREQ_GHZ at vmid, the VCTRL that gives FREQ_GHZ in it, and the
# period's slope against VCTRL there.
lock_point() {
    local folder=$1 target_ghz=$2 guess neighbours band
    mkdir -p "$folder"

    # Measure the middle band at vmid and guess from the band step
    ring_table "$folder/band8" "$folder/band8.txt" 8 vmid
    guess=$(awk -v f="$target_ghz" 'NR == 2 { b = 8 + log(f / $3) / log(1.062); b = int(b + (b < 0 ? -0.5 : 0.5));
                                             if (b < 0) b = 0; if (b > 15) b = 15; print b }' "$folder/band8.txt")
    [ -n "$guess" ] || fail "lock_point: no band 8 row in $folder/band8.txt"

    # Measure the guess and its neighbours, and keep the nearest
    neighbours=$(awk -v g="$guess" 'BEGIN { for (b = g - 1; b <= g + 1; b++) if (b >= 0 && b <= 15 && b != 8) printf "%d ", b }')
    ring_table "$folder/bands" "$folder/bands.txt" "$neighbours" vmid
    band=$(cat "$folder/band8.txt" <(tail -n +2 "$folder/bands.txt") | awk -v f="$target_ghz" \
        'NR > 1 { d = $3 - f; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $1 } } END { print band }')
    [ -n "$band" ] || fail "lock_point: no band measured"

    band_fit "$folder" "$band" "$target_ghz"
}

# band_fit FOLDER BAND FREQ_GHZ writes FOLDER/lock_point.txt for the given band.
band_fit() {
    local folder=$1 band=$2 target_ghz=$3 fit

    # Fit the band's period against VCTRL, first across the range and then within 15 mV of the target
    ring_table "$folder/coarse" "$folder/coarse.txt" "$band" "vmid-0.06 vmid vmid+0.06"
    fit=$("$bin/tuning_fit" --table "$folder/coarse.txt" --band "$band" --freq-ghz "$target_ghz") \
        || fail "band_fit: no coarse fit of band $band near $target_ghz GHz"
    ring_table "$folder/tuning" "$folder/tuning.txt" "$band" "${fit% *}-0.015 ${fit% *} ${fit% *}+0.015"
    fit=$("$bin/tuning_fit" --table "$folder/tuning.txt" --band "$band" --freq-ghz "$target_ghz") \
        || fail "band_fit: no fit of band $band near $target_ghz GHz"
    echo "$band $fit" > "$folder/lock_point.txt"
    echo "# lock point: band $band, $target_ghz GHz at VCTRL ${fit% *} V, dT/dV ${fit#* } s/V"
}
