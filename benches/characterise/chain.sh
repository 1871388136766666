# Select window and divider pins

# Nets inside the ring that the chain step reads
char_ring_selects="sel_ref sel_fb"

# Time the reference through the injection stage to inj_edge, with SEL held high
# The release latch is held clear, so the stage stays on the reference after its edge. The mux
# output starts high, as the ring leaves it before a window, because the idle reference branch
# is too weak to raise it within the run.
# The run starts from zero, as the operating point with SEL high does not converge at ff_cold.
char_reference_delay() {
    local folder=$1 half
    half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')
    mkdir -p "$folder"
    write_spiceinit "$folder"
    {
        char_deck_head "Reference path delay"
        cat <<DECK
$(char_instance Xbias bias)
$(char_instance Xring ring)
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
$(for net in ckp ckn sel_gate inj_edge nat_edge sel_pd; do echo "Cload_$net $net 0 1f"; done)
$(for net in ckp ckn sel_gate ref; do echo "Cw_$net $net 0 {0.15f*cscale}"; done)
Vctl vctl_src 0 dc $char_vctrl_lock
Rctl vctl_src vctrl 100
$(band_sources "$char_band")
Vref ref_src 0 pulse(0 {vdd} 150p $char_edge_time $char_edge_time 400p 1n)
Rref ref_src ref 100
Vsel sel_src 0 dc {vdd}
Rsel sel_src sel 1k
Vclear xring.done_bar 0 dc {vdd}
.ic v(xring.inject)={vdd}

.control
option klu
tran 1p 350p 0 1p uic
let delay = -1
meas tran delay trig v(ref) val=$half rise=1 targ v(inj_edge) val=$half rise=1 td=140p
echo "reference_to_inj_edge \$&delay"
echo deck_complete
.endc
.end
DECK
    } > "$folder/reference.sp"
    run_deck "$folder" reference.sp
    char_reference=$(awk '$1 == "reference_to_inj_edge" { print $2 }' "$folder/reference.log")
    char_number "reference to inj_edge delay" "$char_reference" 5e-12 150e-12
}

# Run the ring and divider chain at the lock point with injection on, twice
# The first run holds REF low, so the injected edge comes where the window closes. The second
# starts alike and raises REF 100 ps before the window opens, which must give the edge at the
# opening. It also shows whether the ring runs on, which the model assumes.
char_chain() {
    local folder=$1 period
    period=$(awk -v f="$char_target_hz" 'BEGIN { print 1 / f }')
    mkdir -p "$folder"
    write_spiceinit "$folder"
    for net in $char_ring_selects done_bar; do
        char_need_net ring "$net"
    done
    char_reference_delay "$folder"

    # REF low
    char_chain_deck "$folder/chain.sp" 4.0e-9 "dc 0"

    # Injection off and the counter on the prescaler, as in the search and the acquisition
    char_chain_deck "$folder/prescaler.sp" 4.0e-9 "dc 0" 0
    run_deck "$folder" prescaler.sp
    char_prescaler_delay "$folder/prescaler.txt" > "$folder/prescaler_delay.txt" \
        || fail "no prescaler steps in $folder/prescaler.txt"
    run_deck "$folder" chain.sp
    char_chain_edges "$folder/chain.txt" > "$folder/edges.txt" || fail "no select window in $folder/chain.txt"

    # REF high across the opening, falling 150 ps after the natural edge
    # The run repeats the first run up to its window, so REF is placed from that run's edges. A
    # ring stalled by the edge at the opening runs again when the window closes, which the select
    # watchdog can hold off for about 0.5 ns, so the run goes on 0.6 ns past REF's fall.
    local natural ref_high ref_low stop
    natural=$(awk '$1 == "natural" { print $2 }' "$folder/edges.txt")
    [ -n "$natural" ] || fail "no natural edge in $folder/edges.txt"
    ref_high=$(awk '$1 == "ref_enable" { e = $2 } END { printf "%.4e", e - 100e-12 }' "$folder/edges.txt")
    ref_low=$(awk -v n="$natural" 'BEGIN { printf "%.4e", n + 150e-12 }')
    stop=$(awk -v p="$period" -v t="$ref_low" 'BEGIN { printf "%.4e", t + 0.6e-9 + 2.6 * p }')
    char_chain_deck "$folder/opening.sp" "$stop" "pwl(0 0 $ref_high 0 $(awk -v t="$ref_high" -v e="$char_edge_time" 'BEGIN { printf "%.4e", t + e }') {vdd}
+ $ref_low {vdd} $(awk -v t="$ref_low" -v e="$char_edge_time" 'BEGIN { printf "%.4e", t + e }') 0)"
    run_deck "$folder" opening.sp
    awk -v half="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" -v period="$period" -v rise_after="$ref_high" \
        -v fall="$(awk -v t="$ref_low" -v e="$char_edge_time" 'BEGIN { printf "%.4e", t + e / 2 }')" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        function cross(c) { return last_t + (half - last[c]) * ($1 - last_t) / ($c - last[c]) }
        FNR == 1 { file++ }
        file == 1 { value[$1] = $2; next }
        FNR == 1 { next }
        { if (rows && last[3] < half && $3 >= half) rise[++n] = cross(3)
          if (rows && last[4] < half && $4 >= half) natural[++m] = cross(4)
          if (rows && last[5] >= half && $5 < half) window_end[++w] = cross(5)
          if (rows && last[10] < half && $10 >= half && $1 > rise_after && !enable) enable = cross(10)
          rows++; for (c = 3; c <= 10; c++) last[c] = $c; last_t = $1 }
        END {
            if (failed) exit 1
            if (!enable || enable > fall) bad("no select window while REF was high")
            for (k = 1; k <= n && rise[k] <= enable; k++) ;
            if (k > n) bad("no ring edge after REF rose ahead of the window")
            injected = rise[k]
            if (injected - enable > value["natural"] - value["ref_enable"])
                bad(sprintf("with REF high across the opening the edge came %.1f ps after the natural edge", (injected - enable - value["natural"] + value["ref_enable"]) * 1e12))
            printf "opening_stage %.6e\n", injected - enable

            # A stalled ring makes no edge, natural or injected, until REF falls
            stalled = k + 1 <= n && rise[k + 1] > fall
            for (j = 1; j <= m; j++) if (natural[j] > injected && natural[j] < fall) stalled = 0
            printf "opening_stall %d\n", stalled
            if (!stalled) {
                if (k + 1 > n || (rise[k + 1] - injected) / period > 1.2 || (rise[k + 1] - injected) / period < 0.8)
                    bad("the ring neither ran on nor stopped after the edge at the opening")
                exit 0 }
            if (k + 2 > n) bad("the ring did not start again after REF fell")
            for (j = 1; j <= w && window_end[j] < fall; j++) ;
            if (j > w) bad("the detector window stayed open after REF fell")
            printf "stall_restart_s %.4e\nstall_second_s %.4e\nstall_window_end_s %.4e\n", rise[k + 1] - fall, rise[k + 2] - fall, window_end[j] - fall }' \
        "$folder/edges.txt" "$folder/opening.txt" >> "$folder/edges.txt" \
        || fail "no edge at the window opening in $folder/opening.txt"

    # REF held high past the select watchdog, which must end the stall
    # The limit is kept as the REF fall that would restart the ring at the same edge.
    if [ "$(awk '$1 == "opening_stall" { print $2 }' "$folder/edges.txt")" = 1 ]; then
        stop=$(awk -v t="$ref_high" -v p="$period" 'BEGIN { printf "%.4e", t + 2e-9 + 2.6 * p }')
        char_chain_deck "$folder/held.sp" "$stop" "pwl(0 0 $ref_high 0 $(awk -v t="$ref_high" -v e="$char_edge_time" 'BEGIN { printf "%.4e", t + e }') {vdd})"
        run_deck "$folder" held.sp
        awk -v half="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" -v rise_after="$ref_high" '
            function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
            function cross(c) { return last_t + (half - last[c]) * ($1 - last_t) / ($c - last[c]) }
            FNR == 1 { file++ }
            file == 1 { value[$1] = $2; next }
            FNR == 1 { next }
            { if (rows && last[3] < half && $3 >= half) rise[++n] = cross(3)
              if (rows && last[10] < half && $10 >= half && $1 > rise_after && !enable) enable = cross(10)
              rows++; for (c = 3; c <= 10; c++) last[c] = $c; last_t = $1 }
            END {
                if (failed) exit 1
                if (!enable) bad("no select window with REF held high")
                for (k = 1; k <= n && rise[k] <= enable; k++) ;
                if (k + 1 > n) bad("the select watchdog did not restart the ring with REF held high")
                limit = rise[k + 1] - rise[k] - value["stall_restart_s"]
                if (!(limit > 0)) bad(sprintf("with REF held high the ring restarted %.1f ps after the opening", (rise[k + 1] - rise[k]) * 1e12))
                printf "stall_limit_s %.4e\n", limit }' \
            "$folder/edges.txt" "$folder/held.txt" >> "$folder/edges.txt" \
            || fail "no watchdog restart in $folder/held.txt"
    fi

    # Place the windows and the divider pins against the natural edge
    awk -v period="$period" -v reference="$char_reference" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        { value[$1] = $2 }
        $1 == "pin_delay" { pin[$2] = $3 }
        END {
            if (failed) exit 1
            natural = value["natural"]; stage = value["injected"] - value["fb_enable"]
            early = natural - value["ref_enable"] - value["opening_stage"]; late = value["injected"] - natural
            if (!(early > 0 && late > 0 && early < period && late < period))
                bad(sprintf("the select window runs from %.2f ps before to %.2f ps after the natural edge", early * 1e12, late * 1e12))
            printf "window_early_s %.4e\nwindow_late_s %.4e\n", early, late
            printf "opening_against_enable_s %.4e\n", value["opening_stage"] - stage
            printf "detector_lead_s %.4e\ndetector_width_s %.4e\n", natural - value["sel_pd_rise"], value["sel_pd_fall"] - value["sel_pd_rise"]
            printf "divider_delay_s %.4e\n", (pin[1] + pin[2]) / 2 + reference
            printf "state_delay_s %.4e\n", (pin[3] + pin[4]) / 2 + reference
            printf "prescaler_delay_s %.4e\n", value["prescaler_delay"] + reference
            printf "replaced_shift %d\nsel_offset %d\nlock_sel_offset %d\nreference_quadrant %d\n", value["index"], (16 - value["index"]) % 16, (16 - value["sample"]) % 16, value["sample"] % 4
            printf "ref_high_stall %d\n", value["opening_stall"]
            if (value["opening_stall"])
                printf "stall_restart_s %.4e\nstall_second_s %.4e\nstall_window_end_s %.4e\nstall_limit_s %.4e\n", value["stall_restart_s"], value["stall_second_s"], value["stall_window_end_s"], value["stall_limit_s"] }' \
        "$folder/edges.txt" "$folder/prescaler_delay.txt" > "$folder/window.txt" || fail "no window figures from $folder"
    grep '^pin_delay' "$folder/edges.txt" | awk '{ printf "# divider pin %d follows the ring edge by %.1f ps\n", $2, $3 * 1e12 }'
    awk '$1 == "opening_against_enable_s" { printf "# with REF high across the opening the edge comes %.1f ps from the reference enable plus the stage delay\n", $2 * 1e12 }
         $1 == "window_early_s" { e = $2 } $1 == "window_late_s" { l = $2 }
         END { printf "# select window from %.1f ps before to %.1f ps after the natural edge\n", e * 1e12, l * 1e12 }' "$folder/window.txt"
    if [ "$(awk '$1 == "opening_stall" { print $2 }' "$folder/edges.txt")" = 1 ]; then
        awk '$1 == "stall_restart_s" { r = $2 } $1 == "stall_second_s" { s = $2 } $1 == "stall_window_end_s" { w = $2 } $1 == "stall_limit_s" { l = $2 }
            END { printf "# with REF high across the opening the ring stops after the edge until REF falls; the next edges come %.1f and %.1f ps after the fall and the detector window closes %.1f ps after it\n", r * 1e12, s * 1e12, w * 1e12
                  printf "# with REF held high the select watchdog restarts the ring as a REF fall %.1f ps after the edge at the opening would\n", l * 1e12 }' "$folder/edges.txt"
    fi
    awk '$1 == "sel_offset" { s = $2 } $1 == "lock_sel_offset" { l = $2 } $1 == "replaced_shift" { k = $2 }
        END { printf "# sel_code s replaces the edge after which the pins show s + %d; sel_offset %d puts SEL on the edge counted at REF, %d on the edge at REF in lock\n", k, s, l }' "$folder/window.txt"
    if [ "$(awk '$1 == "reference_quadrant" { print $2 }' "$folder/window.txt")" = 0 ]; then
        echo "# REF falls in quadrant 0 in lock, where the logic walks the ring's phase before it samples"
    fi
}

# Write the chain deck, with injection on and the counter on I unless the fourth argument is 0
char_chain_deck() {
    local deck=$1 stop=$2 reference=$3 injection=${4:-\{vdd\}}
    {
        char_deck_head "Ring and divider chain at the lock point"
        cat <<DECK
.param cw=0.15f

* bias, ring and divider chain
$(char_instance Xbias bias)
$(char_instance Xring ring)
$(char_instance Xmiller miller_div2 inp=ckp inn=ckn outp=m_p outn=m_n) wire={miller_wire}
$(char_instance Xcml cml_div2 ckp=m_p ckn=m_n)
$(char_instance Xbuf cml2cmos)
$(char_instance Xtspc tspc_div4)
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07

* wires between blocks
$(for net in ckp ckn m_p m_n ip in qp qn sel sel_gate inj_edge nat_edge sel_pd vctrl; do
    if [ "$net" = m_p ] || [ "$net" = m_n ]; then
        echo "Cw_$net $net 0 {cw*miller_wire*cscale}"
    elif [ "$net" != sel_gate ] || char_has_port ring sel_gate; then
        echo "Cw_$net $net 0 {cw*cscale}"
    fi
done)

* detector inputs and divider outputs loaded as in the IP
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Cload_i i 0 2f
Cload_ib ib 0 2f
Cload_q q 0 2f
Cload_qb qb 0 2f
Cload_fb fb_clk 0 2f
Cload_ds1 div_state1 0 1f
Cload_ds0 div_state0 0 1f

* control voltage, band, reference and logic inputs through source resistance
Vctl vctl_src 0 dc $char_vctrl_lock
Rctl vctl_src vctrl 100
$(band_sources "$char_band")
Vref ref_src 0 $reference
Rref ref_src ref 100
Vinj inj_src 0 dc $injection
Rinj inj_src inj_en 1k
Rcount inj_src count_i 1k
$(for bit in 3 2 1 0; do
    char_has_port tspc_div4 sel_code$bit && printf 'Vcode%s code%s_src 0 dc 0\nRcode%s code%s_src sel_code%s 1k\n' \
        $bit $bit $bit $bit $bit
done)

* start the supply, the ring and the coupled divider nodes at their levels
.ic v(vdd)={vdd}
$(ring_start)
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015} v(ip)={vdd-0.14} v(in)={vdd-0.16}
.ic v(qp)={vdd-0.14} v(qn)={vdd-0.16}
.ic v(xbuf.ai)={vdd/2+0.01} v(xbuf.aib)={vdd/2-0.01} v(xbuf.aq)={vdd/2+0.01} v(xbuf.aqb)={vdd/2-0.01}
.ic v(xbuf.bi)={vdd/2} v(xbuf.bib)={vdd/2} v(xbuf.bq)={vdd/2} v(xbuf.bqb)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
tran 10p $stop 0 3p uic
let reached = time[length(time) - 1]
echo "chain_end = \$&reached"
wrdata ${deck%.sp}.txt v(sel) v(inj_edge) v(nat_edge) v(sel_pd) v(i) v(q) v(div_state1) v(div_state0) $(for net in $char_ring_selects; do printf 'v(xring.%s) ' "$net"; done)
echo deck_complete
.endc
.end
DECK
    } > "$deck"
}

# Take the delay of the divider state pins after the ring edge that stepped the prescaler, from a
# run with the counter on the prescaler, as a circular mean over the ring period. Its phase against
# I is whatever the run started with, so whole ring periods are left out.
char_prescaler_delay() {
    awk -v half="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
        -v period="$(awk -v f="$char_target_hz" 'BEGIN { print 1 / f }')" '
        function cross(c) { return last_t + (half - last[c]) * ($1 - last_t) / ($c - last[c]) }
        NR == 1 { next }
        rows && last[3] < half && $3 >= half { ring[++m] = cross(3) }
        rows && $1 > 0.9e-9 { for (c = 8; c <= 9; c++) if ((last[c] - half) * ($c - half) < 0) pin[++n] = cross(c) }
        { rows++; for (c = 2; c <= NF; c++) last[c] = $c; last_t = $1 }
        END {
            pi = 3.141592653589793
            for (k = 1; k <= n; k++) {
                j = 0; while (j < m && ring[j + 1] <= pin[k]) j++
                if (!j) continue
                d[++used] = pin[k] - ring[j]; sx += cos(2 * pi * d[used] / period); sy += sin(2 * pi * d[used] / period) }
            if (used < 4) { print "error: " used " prescaler steps after 0.9 ns" > "/dev/stderr"; exit 1 }
            middle = atan2(sy, sx) / (2 * pi) * period; if (middle < 0) middle += period
            for (k = 1; k <= used; k++) {
                x = d[k]; if (x < middle - period / 2) x += period; if (x > middle + period / 2) x -= period
                sum += x; if (!low || x < low) low = x; if (!top || x > top) top = x }
            if (top - low > period / 3) { printf "error: the state pins follow the ring edges by %g to %g s\n", low, top > "/dev/stderr"; exit 1 }
            printf "prescaler_delay %.4e\n", sum / used }' "$1"
}

# Find the first select window in a chain run and read the divider pins around it
# The pins decode to the ring index as the loop model counts it: i high in quadrants 0 and 1,
# q high in quadrants 1 and 2, and div_state the Gray code of the index over four, stepping
# with quadrant 0. Each pin is read after its own delay from the ring edge that moves it.
char_chain_edges() {
    awk -v half="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" -v reference="$char_reference" \
        -v period="$(awk -v f="$char_target_hz" 'BEGIN { print 1 / f }')" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        function cross(c) { return t[r - 1] + (half - v[r - 1, c]) * (t[r] - t[r - 1]) / (v[r, c] - v[r - 1, c]) }
        function row_at(at,    row) { row = 1; while (row < rows && t[row + 1] < at) row++; return row }
        function stretched(at,    z) { for (z = 1; z <= zones; z++) if (at >= zone_from[z] && at <= zone_to[z]) return 1; return 0 }
        function decode(quadrant_time, state_time,    row, quadrant, state) {
            row = row_at(quadrant_time)
            quadrant = v[row, 5] > half ? (v[row, 6] > half ? 1 : 0) : (v[row, 6] > half ? 2 : 3)
            row = row_at(state_time)
            state = v[row, 7] > half ? (v[row, 8] > half ? 2 : 3) : (v[row, 8] > half ? 1 : 0)
            return 4 * state + quadrant }
        NR == 1 { next }
        { r++; rows = r; t[r] = $1; for (c = 2; c <= NF; c++) v[r, c - 1] = $c
            if (r == 1) next
            for (c = 1; c <= 10; c++) {
                up = v[r - 1, c] < half && v[r, c] >= half; down = v[r - 1, c] >= half && v[r, c] < half
                if (up) { n[c, 1]++; edge[c, 1, n[c, 1]] = cross(c) }
                if (down) { n[c, 0]++; edge[c, 0, n[c, 0]] = cross(c) } } }
        END {
            if (failed) exit 1

            # Take the first select pulse after the chain has settled, which at ss_hot takes 0.9 ns
            for (k = 1; k <= n[1, 1]; k++) if (edge[1, 1, k] > 1e-9) { rise = edge[1, 1, k]; break }
            if (!rise) bad("no select pulse")
            for (k = 1; k <= n[1, 0]; k++) if (edge[1, 0, k] > rise) { fall = edge[1, 0, k]; break }
            if (!fall) bad("the select pulse never ends")
            printf "sel_rise %.6e\nsel_fall %.6e\n", rise, fall
            for (k = 1; k <= n[4, 1]; k++) if (edge[4, 1, k] > rise - period / 2) { pd_rise = edge[4, 1, k]; break }
            for (k = 1; k <= n[4, 0]; k++) if (edge[4, 0, k] > pd_rise) { pd_fall = edge[4, 0, k]; break }
            if (!pd_rise || !pd_fall) bad("no detector window with the select pulse")
            printf "sel_pd_rise %.6e\nsel_pd_fall %.6e\n", pd_rise, pd_fall

            # Injected and natural edges inside the detector window
            for (k = 1; k <= n[2, 1]; k++) if (edge[2, 1, k] > pd_rise && edge[2, 1, k] < pd_fall + period / 2) { injected = edge[2, 1, k]; break }
            for (k = 1; k <= n[3, 1]; k++) if (edge[3, 1, k] > pd_rise && edge[3, 1, k] < pd_fall) { natural = edge[3, 1, k]; break }
            if (!injected || !natural) bad("no injected or natural edge in the detector window")
            printf "injected %.6e\nnatural %.6e\n", injected, natural

            # Enables of the two branches of the injection stage with this window
            for (k = 1; k <= n[9, 1]; k++) if (edge[9, 1, k] > rise - period / 2 && edge[9, 1, k] < fall) { ref_enable = edge[9, 1, k]; break }
            for (k = 1; k <= n[10, 1]; k++) if (edge[10, 1, k] > rise && edge[10, 1, k] < injected) { fb_enable = edge[10, 1, k]; break }
            if (!ref_enable || !fb_enable) bad("no branch enables with the select pulse")
            printf "ref_enable %.6e\nfb_enable %.6e\n", ref_enable, fb_enable

            # Ring edges over the run, the injected edge standing for the replaced one
            m = 0; for (k = 1; k <= n[2, 1]; k++) if (edge[2, 1, k] > 0.3e-9) ring[++m] = edge[2, 1, k]
            if (m < 8) bad("too few ring edges")

            # Delay of i and q after the ring edge that moves them, unwrapped around their mean
            # Pin edges from a stretched ring period to two periods after it are left out, because
            # the late edge at the close of the window lengthens one period and the pins follow it a
            # chain delay later.
            zones = 0
            for (j = 1; j < m; j++) if (ring[j + 1] - ring[j] > 1.25 * period) { zones++; zone_from[zones] = ring[j]; zone_to[zones] = ring[j + 1] + 2 * period }
            pi = 3.141592653589793
            for (c = 5; c <= 6; c++) { sx = sy = 0
                for (s = 0; s <= 1; s++) for (k = 1; k <= n[c, s]; k++) {
                    e = edge[c, s, k]; if (e < 0.9e-9 || e > ring[m] || stretched(e)) continue
                    j = 1; while (j < m && ring[j + 1] <= e) j++
                    d = e - ring[j]; sx += cos(2 * pi * d / period); sy += sin(2 * pi * d / period) }
                middle[c] = atan2(sy, sx) / (2 * pi) * period; if (middle[c] < 0) middle[c] += period }

            # div_state steps with quadrant 0, so its delay runs from the ring edge that raised i
            for (c = 5; c <= 8; c++) for (s = 0; s <= 1; s++) for (k = 1; k <= n[c, s]; k++) {
                e = edge[c, s, k]; if (e < 0.9e-9 || e > ring[m] || stretched(e)) continue
                if (c <= 6) {
                    j = 1; while (j < m && ring[j + 1] <= e) j++
                    d = e - ring[j]; if (d < middle[c] - period / 2) d += period; if (d > middle[c] + period / 2) d -= period }
                else {
                    rise = 0; for (q = 1; q <= n[5, 1]; q++) if (edge[5, 1, q] < e) rise = edge[5, 1, q]
                    if (!rise) continue
                    d = e - (rise - middle[5]) }
                sum[c] += d; count[c]++
                if (!((c) in low) || d < low[c]) low[c] = d; if (!((c) in top) || d > top[c]) top[c] = d }
            delay = 0
            for (c = 5; c <= 8; c++) {
                if (!count[c]) bad("divider pin " c - 4 " never changes")
                if (top[c] - low[c] > period / 3) bad("divider pin " c - 4 " follows the ring edges by " low[c] " to " top[c] " s")
                printf "pin_delay %d %.4e\n", c - 4, sum[c] / count[c]
                if (top[c] > delay) delay = top[c] }
            printf "divider_delay %.6e\n", delay

            # Decode each pair of pins a little after its own delay from each ring edge; the index
            # must count up by one an edge, and the one after the replaced edge is kept
            quadrant_at = (top[5] > top[6] ? top[5] : top[6]) + 3e-12
            state_at = (top[7] > top[8] ? top[7] : top[8]) + 3e-12
            last_index = -1
            for (j = 2; j <= m && ring[j] + delay + 5e-12 < t[rows]; j++) {
                if (ring[j] < 0.9e-9) continue
                shown = decode(ring[j] + quadrant_at, ring[j] + state_at)
                if (last_index >= 0 && shown != (last_index + 1) % 16)
                    bad(sprintf("the divider pins read index %d after %d at %.4g s", shown, last_index, ring[j]))
                last_index = shown
                printf "edge %.6e %d\n", ring[j], shown
                if (ring[j] == injected) { replaced = shown; found = 1 } }
            if (!found) bad("the replaced edge is not among the counted ring edges")
            printf "index %d\n", replaced

            # Read every pin at once where REF rises in lock, as the logic samples them
            if (natural - reference < ring[1]) bad("REF in lock lies before the ring edges of the run")
            printf "sample %d\n", decode(natural - reference, natural - reference) }' "$1"
}
