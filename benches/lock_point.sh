# Tuning at the lock point
# Sourced after common.sh and ring_table.sh by the settle and loop benches.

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
