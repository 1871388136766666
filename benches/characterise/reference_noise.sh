# Reference path noise for the block characterisation

# Nets that the reference edge passes on its way to inject, and the charge kicked onto each
char_reference_nodes="ref_bar ref_in mux_ref inject"
char_reference_kicks="0.2e-15 0.2e-15 1e-15 1e-15"
char_reference_phases=8
char_reference_spacing=300e-12

# Time the reference edge through the receiver and the reference branch into inject, with charge
# kicks at phases of the edge, then read the device noise into those nets at the same phases
# char_reference_noise FOLDER writes FOLDER/reference_noise.txt with reference_jitter_s, the
# white jitter an edge, and reference_noise rows, the one-sided density of the edge timing. It
# needs the helpers of benches/characterise.sh and the lock point that char_ring sets.
char_reference_noise() {
    local folder=$1 node half stop count
    mkdir -p "$folder"
    write_spiceinit "$folder"
    for node in $char_reference_nodes done_bar; do
        char_need_net ring "$node"
    done
    half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')
    count=$(echo $char_reference_nodes | wc -w)

    # Find the edge's span with SEL held high, from REF's mid-rail to inject's
    char_reference_deck "Reference edge through the injection stage" "" 1.2e-9 "$folder/edge.txt" > "$folder/edge.sp"
    run_deck "$folder" edge.sp
    read -r ref_time inject_time < <(awk -v half="$half" '
        NR == 1 { for (c = 1; c <= NF; c++) { if ($c == "v(ref)") r = c; if ($c == "v(xring.inject)") i = c } next }
        { if (last != "" && lr < half && $r >= half && !tr) tr = last + (half - lr) * ($1 - last) / ($r - lr)
          if (last != "" && tr && li > half && $i <= half && !ti) ti = last + (li - half) * ($1 - last) / (li - $i)
          last = $1; lr = $r; li = $i }
        END { if (!tr || !ti) exit 1; printf "%.6e %.6e\n", tr, ti }' "$folder/edge.txt") \
        || fail "no reference edge through to inject in $folder/edge.txt"
    echo "# reference edge: inject falls $(awk -v a="$inject_time" -v b="$ref_time" 'BEGIN { printf "%.2f", (a - b) * 1e12 }') ps after REF"

    # Kick each net at phases from 10 ps before REF's mid-rail to 10 ps after inject's, one kick on
    # each REF edge after two quiet ones and before a last quiet one. The first edge follows the
    # start-up and is not used.
    awk -v first="$ref_time" -v span_end="$inject_time" -v spacing="$char_reference_spacing" \
        -v nodes="$char_reference_nodes" -v charges="$char_reference_kicks" -v phases="$char_reference_phases" \
        -v width="$char_kick_width" '
        BEGIN { count = split(nodes, node, " "); split(charges, charge, " ")
            start = -10e-12; span = span_end - first + 20e-12
            for (n = 1; n <= count; n++) wave[n] = "0 0"
            for (k = 0; k < count * phases; k++) {
                n = int(k / phases) + 1; offset = start + (k % phases + 0.5) / phases * span
                t = first + (k + 2) * spacing + offset
                wave[n] = wave[n] sprintf(" %.6e 0 %.6e %.6e %.6e 0", t - width, t, charge[n] / width, t + width)
                printf "kick %s %d %.6e %.6e\n", node[n], k + 2, offset, charge[n] > "/dev/stderr" }
            for (n = 1; n <= count; n++) {
                printf "Vkick_%s kick_%s 0 pwl(%s)\n", node[n], node[n], wave[n]
                printf "Gkick_%s 0 xring.%s kick_%s 0 1\n", node[n], node[n], node[n] }
            printf "span %.6e\n", span > "/dev/stderr"
            printf "stop %.6e\n", first + (count * phases + 2) * spacing + 0.15e-9 > "/dev/stderr" }' \
        > "$folder/kicks.inc" 2> "$folder/kicks.txt"
    stop=$(awk '$1 == "stop" { print $2 }' "$folder/kicks.txt")
    char_reference_deck "Reference path sensitivity" "$folder/kicks.inc" "$stop" "$folder/kicked.txt" > "$folder/kicked.sp"
    run_deck "$folder" kicked.sp

    # Reduce to each kick's shift of inject's fall against the quiet edges, and the net voltages
    # of the quiet second edge at each kick's phase
    awk -v half="$half" -v spacing="$char_reference_spacing" -v kicks="$folder/kicks.txt" -v count="$count" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        BEGIN { while ((getline line < kicks) > 0) { split(line, f, " ")
                    if (f[1] == "kick") { n++; kick_node[n] = f[2]; kick_edge[n] = f[3]; kick_offset[n] = f[4]; kick_charge[n] = f[5] }
                    if (f[1] == "span") span = f[2] } }
        NR == 1 { for (c = 1; c <= NF; c++) { if ($c == "v(ref)") r = c; if ($c == "v(xring.inject)") i = c }
                  if (r != 2 || i != count + 2) bad("unexpected columns in the kicked run"); next }
        { rows++; t[rows] = $1; for (c = 2; c <= NF; c++) v[rows, c] = $c
          if (rows > 1 && v[rows - 1, r] < half && $r >= half) ref[refs++] = t[rows - 1] + (half - v[rows - 1, r]) * ($1 - t[rows - 1]) / ($r - v[rows - 1, r])
          if (rows > 1 && v[rows - 1, i] > half && $i <= half) inj[injs++] = t[rows - 1] + (v[rows - 1, i] - half) * ($1 - t[rows - 1]) / (v[rows - 1, i] - $i) }
        END {
            if (failed) exit 1
            if (refs < n + 3 || injs < n + 3) bad("the run has " refs " reference edges and " injs " injected edges for " n " kicks")
            quiet = inj[1] - ref[1]; last = inj[n + 2] - ref[n + 2]
            if (last - quiet > 0.005e-12 || quiet - last > 0.005e-12)
                bad(sprintf("the quiet edges differ by %.4f ps", (last - quiet) * 1e12))
            for (k = 1; k <= n; k++) {
                e = kick_edge[k]; shift = inj[e] - ref[e] - quiet
                printf "isf %s %.6e %.6e\n", kick_node[k], kick_offset[k], shift / kick_charge[k]
                if (shift < 0) shift = -shift; if (shift > largest) largest = shift }
            if (largest < 0.01e-12) bad("the kicks moved the edge by less than 0.01 ps")
            printf "span %.6e\n", span
            for (k = 1; k <= n / count; k++) {
                tp = ref[1] + kick_offset[k]
                r = 1; while (r < rows && t[r + 1] < tp) r++
                line = sprintf("bias %.6e", kick_offset[k])
                for (c = 2; c <= count + 2; c++) line = line sprintf(" %.5f", v[r, c] + (v[r + 1, c] - v[r, c]) * (tp - t[r]) / (t[r + 1] - t[r]))
                print line } }' "$folder/kicked.txt" > "$folder/isf.txt" \
        || fail "no reference path sensitivity from the run in $folder"
    echo "# reference path sensitivity: $(grep -c '^isf' "$folder/isf.txt") kicks"

    # Hold REF and the nets at each phase's voltages and sum the nets' noise currents, weighted
    {
        char_deck_head "Reference path noise at the edge's bias points"
        char_ring_circuit "$char_vctrl_lock" "$char_band" "ac 1" |
            sed -e '/^Vref /d' -e '/^Rref /d' -e 's/^Vsel sel_src 0 dc 0/Vsel sel_src 0 dc {vdd}/'
        echo "Vclear xring.done_bar 0 dc {vdd}"
        echo "Vhold_ref ref 0 dc 0"
        local previous=0 index=0
        for node in $char_reference_nodes; do
            index=$((index + 1))
            echo "Vhold_$node xring.$node 0 dc 0"
            echo "Hweight_$node weight$index $previous Vhold_$node 0"
            previous=weight$index
        done
        echo "Rweight $previous 0 1k"
        echo ".control"
        echo "option numdgt=12"
        while read -r tag offset values; do
            local volts=($values) column=1 gain
            echo "destroy all"
            echo "alter Vhold_ref dc = ${volts[0]}"
            for node in $char_reference_nodes; do
                gain=$(awk -v node="$node" -v at="$offset" '$1 == "isf" && $2 == node && $3 == at { print $4 }' "$folder/isf.txt")
                [ -n "$gain" ] || fail "no sensitivity of $node at $offset s"
                echo "alter Vhold_$node dc = ${volts[$column]}"
                echo "alter @hweight_$node[gain] = $gain"
                column=$((column + 1))
            done
            char_noise_rows "v($previous)" Vctl noise_row "$offset"
        done < <(grep '^bias' "$folder/isf.txt")
        echo "echo deck_complete"
        echo ".endc"
        echo ".end"
    } > "$folder/noise.sp"
    run_deck "$folder" noise.sp
    [ "$(grep -c '^noise_row' "$folder/noise.log")" -ge $((char_reference_phases * 10)) ] \
        || fail "the reference noise deck gave $(grep -c '^noise_row' "$folder/noise.log") rows (see $folder/noise.log)"

    # Sum over the phases: white noise as it is, an edge a reference period, and the excess over
    # it as if fully correlated across the edge, which bounds the flicker share from above
    awk -v span="$(awk '$1 == "span" { print $2 }' "$folder/isf.txt")" -v phases="$char_reference_phases" \
        -v period="$char_ref_period" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        $1 == "noise_row" { if (!(($3 + 0) in seen)) { freqs++; freq[freqs] = $3 + 0; seen[$3 + 0] = freqs }
            sum[seen[$3 + 0]] += $4 * $4; rows[seen[$3 + 0]]++ }
        END {
            if (failed) exit 1
            if (freqs < 10) bad("only " freqs " noise frequencies")
            step = span / phases
            white = sum[freqs] * step
            if (!(white > 0)) bad("no white noise at " freq[freqs] " Hz")
            printf "reference_jitter_s = %.4e\n", sqrt(white / 2)
            for (i = 1; i <= freqs; i++) {
                if (rows[i] != phases) bad("frequency " freq[i] " has " rows[i] " phases")
                excess = sum[i] * step - white; if (excess < 0) excess = 0
                printf "reference_noise %.6g %.4e\n", freq[i], period * white + span * excess } }' \
        "$folder/noise.log" > "$folder/reference_noise.txt" || fail "no reference noise from $folder/noise.log"
    echo "# reference path: $(awk '$1 == "reference_jitter_s" { printf "%.4f ps", $3 * 1e12 }' "$folder/reference_noise.txt") white an edge"
}

# Print the ring at the lock point with SEL held high and REF rising every spacing
# The release latch is held clear, so the stage stays on the reference from edge to edge. The
# idle reference branch raises the mux output too slowly for the spacing, so a bench switch
# raises it while REF is low, far from the edges that the run measures.
# char_reference_deck TITLE KICKS STOP WAVE
char_reference_deck() {
    local title=$1 kicks=$2 stop=$3 wave=$4 nodes=""
    for node in $char_reference_nodes; do
        nodes+=" v(xring.$node)"
    done
    char_deck_head "$title"
    char_ring_circuit "$char_vctrl_lock" "$char_band" |
        sed -e "s/^Vref ref_src 0 dc 0/Vref ref_src 0 pulse(0 {vdd} 200p $char_edge_time $char_edge_time {$char_reference_spacing\/2-$char_edge_time} $char_reference_spacing)/" \
            -e 's/^Vsel sel_src 0 dc 0/Vsel sel_src 0 dc {vdd}/'
    echo "Vclear xring.done_bar 0 dc {vdd}"
    echo "Vprecharge precharge 0 pulse(0 {vdd} {200p+0.55*$char_reference_spacing} 5p 5p {0.3*$char_reference_spacing} $char_reference_spacing)"
    echo "Sprecharge xring.inject vdd precharge 0 precharge_switch"
    echo ".model precharge_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12"
    [ -z "$kicks" ] || cat "$kicks"
    ring_start
    cat <<DECK

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p $stop 0 0.5p uic
wrdata $(basename "$wave") v(ref)$nodes
echo deck_complete
.endc
.end
DECK
}
