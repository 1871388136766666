# Block characterisation for the loop model

# Lock point and loop
char_target_hz=6.4e9
char_ratio=16
char_ref_period=2.5e-9

# Nets inside the blocks that the characterisation reaches
char_ring_nodes="inject ring2 feedback"
char_ring_feedback=feedback
char_ring_selects="sel_ref sel_fb"
char_pump_internal="pbias dump"

# Ring sensitivity and noise
char_kick_charge=1e-15
char_kick_width=2e-12
char_kick_phases=6
char_noise_phases=10
char_noise_sweep="dec 2 1e4 1e9"

# Detector edges
char_edge_time=15e-12

# Offset DAC codes
char_trim_codes="-64 -1 0 1 63"

# Arbiter mismatch
char_arbiter_seeds="1 2 3 4"
char_arbiter_sigma=0.02

# Every block port the characterisation knows, each on the net of the same name
char_known_ports="ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate
    vdd vss inp inn outp outn ip in qp qn ibias_cml i ib q qb inj_en sel_code3 sel_code2 sel_code1 sel_code0
    fb_clk div_state1 div_state0 a b up upb dn dnb wide swap early trim6 trim5 trim4 trim3 trim2 trim1 trim0
    hold acq_up acq_dn vmid vref_hi vref_lo ibias_cp vhi vlo"

# Print a block's ports from the netlist
char_ports() {
    local cell=$1 ports
    ports=$(awk -v cell="$cell" '
        tolower($1) == ".subckt" && tolower($2) == tolower(cell) { inside = 1
            for (i = 3; i <= NF; i++) if ($i !~ /=/) printf "%s ", $i; next }
        inside && /^\+/ { for (i = 2; i <= NF; i++) if ($i !~ /=/) printf "%s ", $i; next }
        inside { exit }' "$SIGNOFF_NETLIST")
    [ -n "$ports" ] || fail "no subcircuit $cell in $SIGNOFF_NETLIST"
    echo "$ports"
}

char_has_port() {
    [[ " $(char_ports "$1") " == *" $2 "* ]]
}

# Print an instance line, each port on its own net unless given as PORT=NET
char_instance() {
    local name=$1 cell=$2 port net line
    shift 2
    declare -A override=()
    for pair in "$@"; do
        override[${pair%%=*}]=${pair#*=}
    done
    line=$name
    for port in $(char_ports "$cell"); do
        if [ -n "${override[$port]:-}" ]; then
            net=${override[$port]}
        elif [[ " $(echo $char_known_ports) " == *" $port "* ]]; then
            net=$port
            [ "$port" = vss ] && net=0
        else
            fail "block $cell has a port $port that the characterisation does not connect"
        fi
        line+=" $net"
    done
    echo "$line $cell"
}

# Check that a net exists inside a block
char_need_net() {
    local cell=$1 net=$2
    awk -v cell="$cell" -v net="$net" '
        tolower($1) == ".subckt" && tolower($2) == tolower(cell) { inside = 1 }
        inside && tolower($1) == ".ends" { exit }
        inside && $1 !~ /^[.*+]/ { for (i = 2; i <= NF; i++) if ($i == net) { found = 1; exit } }
        END { exit !found }' "$SIGNOFF_NETLIST" || fail "block $cell has no net $net"
}

# Keep the children's CPU seconds so far in char_cpu_seconds
# times must run in this shell, because a subshell does not see the children.
char_cpu() {
    local file=${char_folder:-/tmp}/.times
    times > "$file"
    char_cpu_seconds=$(awk 'NR == 2 { s = 0; for (i = 1; i <= 2; i++) { split($i, p, "m"); s += p[1] * 60 + p[2] }
        printf "%.1f", s }' "$file")
}

# Time one step and report it
char_step() {
    local label=$1 wall cpu
    shift
    wall=$(date +%s.%N)
    char_cpu
    cpu=$char_cpu_seconds
    "$@"
    char_cpu
    echo "# $label took $(awk -v a="$(date +%s.%N)" -v b="$wall" 'BEGIN { printf "%.1f", a - b }') s," \
        "$(awk -v a="$char_cpu_seconds" -v b="$cpu" 'BEGIN { printf "%.1f", a - b }') s of CPU"
}

# Check that a value is a finite number, optionally within limits
char_number() {
    local name=$1 value=$2 low=${3:-} high=${4:-}
    awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN {
        if (v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) exit 1
        if (lo != "" && v + 0 < lo + 0) exit 1
        if (hi != "" && v + 0 > hi + 0) exit 1 }' \
        || fail "$name is '$value', not a number${low:+ from $low}${high:+ to $high}"
}

# Start a deck with the corner, the cells and the supply
char_deck_head() {
    cat <<DECK
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}
DECK
}

# Print the ring loaded as in the period table, free-running with SEL low
char_ring_circuit() {
    local vctrl=$1 band=$2 source_extra=${3:-}
    cat <<DECK
* bias and ring
$(char_instance Xbias bias)
$(char_instance Xring ring)
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07

* next stages as loads, as in the period table
$(char_instance Xmiller miller_div2 inp=ckp inn=ckn outp=m_p outn=m_n) wire={miller_wire}
Nload_ckp_p ckp_load ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nload_ckp_n ckp_load ckp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cload_ckp ckp_load 0 0.5f
$(char_has_port ring sel_gate && cat <<GATE
Nload_gate_p gate_load sel_gate vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nload_gate_n gate_load sel_gate 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Cload_gate gate_load 0 1f
Cw_sel_gate sel_gate 0 {0.15f*cscale}
GATE
)
Cload_m_p m_p 0 2f
Cload_m_n m_n 0 2f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Cw_ckp ckp 0 {0.15f*cscale}
Cw_ckn ckn 0 {0.15f*cscale}
Cw_ref ref 0 {0.15f*cscale}

* control voltage, band and logic inputs through source resistance
Vctl vctl_src 0 dc $vctrl $source_extra
Rctl vctl_src vctrl 100
$(band_sources "$band")
Vref ref_src 0 dc 0
Rref ref_src ref 100
Vsel sel_src 0 dc 0
Rsel sel_src sel 1k
DECK
}

# Print the starting levels of the ring nodes and of the band capacitors' lower plates
# Each plate starts at the level of the ring node above it. A plate left at 0 V under a high
# node is pumped up through its off switch for tens of periods, which slows the ring by about
# 0.3% over that time.
char_ring_start() {
    awk -v vdd="$SIGNOFF_VDD" '
        tolower($1) == ".subckt" && tolower($2) == "ring" { inside = 1; next }
        inside && tolower($1) == ".ends" { exit }
        inside && $1 ~ /^[Cc]/ && ($2 == "ring2" || $2 == "feedback") {
            plates = plates sprintf(" v(xring.%s)=%s", $3, $2 == "feedback" ? vdd : 0) }
        END { print ".ic v(xring.ring2)=0 v(xring.feedback)=" vdd plates }' "$SIGNOFF_NETLIST"
}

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
        char_ring_start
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
        char_ring_start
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

# Weight the device noise at each bias point by the sensitivity at its phase
# Each ring node is held at its voltage for that phase, the current into its source is read
# through a current-controlled source with the node's sensitivity as gain, and the sum of
# those outputs is the ring's timing rate noise at that phase.
char_ring_noise() {
    local folder=$1 deck=ring_noise.sp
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

    {
        char_deck_head "Ring noise at the cycle's bias points"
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
            echo "destroy all"
            for node in $char_ring_nodes; do
                echo "alter Vhold_$node dc = ${volts[$column]}"
                echo "alter @hweight_$node[gain] = ${volts[$((column + count))]}"
                column=$((column + 1))
            done
            echo "noise v($previous) Vctl $char_noise_sweep"
            echo "setplot noise1"
            echo "let k = 0"
            echo "while k < length(frequency)"
            echo "  let f = frequency[k]"
            echo "  let s = onoise_spectrum[k]"
            echo "  echo \"noise_row $phase \$&f \$&s\""
            echo "  let k = k + 1"
            echo "end"
            if awk -v p="$phase" 'BEGIN { exit !(p == 0 || p == 0.5) }'; then
                echo "destroy all"
                echo "op"
                echo "let gate = i(vctl)"
                echo "echo \"vctrl_gate $phase \$&gate\""
                echo "ac lin 1 1e8 1e8"
                echo "let cin = -imag(i(vctl)) / (2 * pi * 1e8)"
                echo "echo \"vctrl_load $phase \$&cin\""
            fi
        done < "$folder/points.txt"
        echo "echo deck_complete"
        echo ".endc"
        echo ".end"
    } > "$folder/$deck"
    run_deck "$folder" "$deck"
    [ "$(grep -c '^noise_row' "$folder/ring_noise.log")" -ge $((char_noise_phases * 10)) ] \
        || fail "the ring noise deck gave $(grep -c '^noise_row' "$folder/ring_noise.log") rows (see $folder/ring_noise.log)"
    [ "$(grep -c '^vctrl_load' "$folder/ring_noise.log")" -eq 2 ] \
        || fail "the ring noise deck gave no VCTRL load (see $folder/ring_noise.log)"
}

# Turn the weighted noise into the ring's phase noise and its jitter over 16 periods
# The noise is averaged in power over the cycle, as is right for white noise. For flicker this
# takes the rms of the sensitivity rather than its mean, so the flicker share is an upper bound.
char_ring_spectrum() {
    local log=$1 out=$2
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
            printf "ring_vctrl_load_f %.4e\n", load / loads }' "$log" > "$out" \
        || fail "no ring spectrum from $log"
}

# Time the reference through the injection stage to inj_edge, with SEL held high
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
    for net in $char_ring_selects; do
        char_need_net ring "$net"
    done
    char_reference_delay "$folder"

    # REF low
    char_chain_deck "$folder/chain.sp" 3.7e-9 "dc 0" "2.25e-9 1.6e-9"
    run_deck "$folder" chain.sp
    char_chain_edges "$folder/chain.txt" > "$folder/edges.txt" || fail "no select window in $folder/chain.txt"

    # REF high across the opening, falling 150 ps after the natural edge
    # The run replaces the second counted edge after 1.1 ns, by a code of its own, to stay short.
    # REF is placed from the first run, whose ring and divider start alike.
    local code replaced natural ref_high ref_low stop
    read -r code replaced natural < <(awk -v shift="$(awk '$1 == "index" { print $2 }' "$folder/edges.txt")" '
        $1 == "ref_enable" { lead = $2 } $1 == "natural" { natural = $2 }
        $1 == "edge" && $2 > 1.1e-9 && !found { found = 1; time = $2; shown = $3 }
        $1 == "edge" && found == 1 && $2 > time { found = 2; printf "%d %.6e %.6e\n", (shown + 1 - shift + 32) % 16, $2, $2 }' \
        "$folder/edges.txt") || true
    [ -n "$natural" ] || fail "no ring edge after 1.1 ns in $folder/edges.txt"
    ref_high=$(awk -v n="$natural" '$1 == "ref_enable" { e = $2 } $1 == "natural" { m = $2 } END { printf "%.4e", n - (m - e) - 100e-12 }' "$folder/edges.txt")
    ref_low=$(awk -v n="$natural" 'BEGIN { printf "%.4e", n + 150e-12 }')
    stop=$(awk -v p="$period" -v t="$ref_low" 'BEGIN { printf "%.4e", t + 2.6 * p }')
    char_chain_deck "$folder/opening.sp" "$stop" "pwl(0 0 $ref_high 0 $(awk -v t="$ref_high" -v e="$char_edge_time" 'BEGIN { printf "%.4e", t + e }') {vdd}
+ $ref_low {vdd} $(awk -v t="$ref_low" -v e="$char_edge_time" 'BEGIN { printf "%.4e", t + e }') 0)" "" "$code"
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
        char_chain_deck "$folder/held.sp" "$stop" "pwl(0 0 $ref_high 0 $(awk -v t="$ref_high" -v e="$char_edge_time" 'BEGIN { printf "%.4e", t + e }') {vdd})" "" "$code"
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
            printf "replaced_shift %d\nsel_offset %d\nlock_sel_offset %d\nreference_quadrant %d\n", value["index"], (16 - value["index"]) % 16, (16 - value["sample"]) % 16, value["sample"] % 4
            printf "ref_high_stall %d\n", value["opening_stall"]
            if (value["opening_stall"])
                printf "stall_restart_s %.4e\nstall_second_s %.4e\nstall_window_end_s %.4e\nstall_limit_s %.4e\n", value["stall_restart_s"], value["stall_second_s"], value["stall_window_end_s"], value["stall_limit_s"] }' \
        "$folder/edges.txt" > "$folder/window.txt" || fail "no window figures from $folder"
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

# Write the chain deck
char_chain_deck() {
    local deck=$1 stop=$2 reference=$3 early=${4:-} code=${5:-0}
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
Vinj inj_src 0 dc {vdd}
Rinj inj_src inj_en 1k
$(for bit in 3 2 1 0; do
    char_has_port tspc_div4 sel_code$bit && printf 'Vcode%s code%s_src 0 dc %s\nRcode%s code%s_src sel_code%s 1k\n' \
        $bit $bit "$( (( (code >> bit) & 1 )) && echo '{vdd}' || echo 0)" $bit $bit $bit
done)

* start the supply, the ring and the coupled divider nodes at their levels
.ic v(vdd)={vdd}
$(char_ring_start)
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
let reached = 0
$([ -z "$early" ] || cat <<EARLY
* Halt at ${early%% *} s, and go on to the stop only when no select pulse began from 1 ns to ${early#* } s
stop when time > ${early%% *}
EARLY
)
tran 10p $stop 0 3p uic
$([ -z "$early" ] || cat <<EARLY
let first = -1
meas tran first when v(sel)=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }') rise=1 td=1n
if first lt 0 or first gt ${early#* }
  delete all
  resume
end
EARLY
)
let reached = time[length(time) - 1]
echo "chain_end = \$&reached"
wrdata ${deck%.sp}.txt v(sel) v(inj_edge) v(nat_edge) v(sel_pd) v(i) v(q) v(div_state1) v(div_state0) $(for net in $char_ring_selects; do printf 'v(xring.%s) ' "$net"; done)
echo deck_complete
.endc
.end
DECK
    } > "$deck"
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
            pi = 3.141592653589793
            for (c = 5; c <= 6; c++) { sx = sy = 0
                for (s = 0; s <= 1; s++) for (k = 1; k <= n[c, s]; k++) {
                    e = edge[c, s, k]; if (e < 0.9e-9 || e > ring[m]) continue
                    j = 1; while (j < m && ring[j + 1] <= e) j++
                    d = e - ring[j]; sx += cos(2 * pi * d / period); sy += sin(2 * pi * d / period) }
                middle[c] = atan2(sy, sx) / (2 * pi) * period; if (middle[c] < 0) middle[c] += period }

            # div_state steps with quadrant 0, so its delay runs from the ring edge that raised i
            for (c = 5; c <= 8; c++) for (s = 0; s <= 1; s++) for (k = 1; k <= n[c, s]; k++) {
                e = edge[c, s, k]; if (e < 0.9e-9 || e > ring[m]) continue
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
noise v(current) Vforce $char_noise_sweep
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let s = onoise_spectrum[k]
  echo "pump_row idle \$&f \$&s"
  let k = k + 1
end
destroy all
$(for node in $char_pump_internal; do echo "alter Rheld_$node resistance = 1"; done)
alter Vup dc = $SIGNOFF_VDD
alter Vupb dc = 0
alter Vdn dc = $SIGNOFF_VDD
alter Vdnb dc = 0
noise v(current) Vforce $char_noise_sweep
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let s = onoise_spectrum[k]
  echo "pump_row on \$&f \$&s"
  let k = k + 1
end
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

# Find the arbiter's offset over fixed mismatch seeds, with and without the input swap
# Every arbiter device gets a threshold shift of 20 mV over the root of its fins, drawn from
# the seeded normal generator of ngspice. Each threshold is bisected to 0.1 ps within 3.2 ps.
# The 1 Tohm shunts let the operating point converge at ff_cold with the inputs swapped.
char_arbiter() {
    local folder=$1 deck=arbiter.sp half devices
    half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')
    mkdir -p "$folder"
    write_spiceinit "$folder"

    # List every device of the arbiter with its fin count
    devices=$(awk '
        tolower($1) == ".subckt" && tolower($2) == "arbiter" { inside = 1; next }
        inside && tolower($1) == ".ends" { exit }
        inside && $1 ~ /^[Nn]/ { fins = 0; for (i = 2; i <= NF; i++) if ($i ~ /^nfin=/) fins = substr($i, 6)
            if (!(fins > 0)) { print "error: no nfin on " $1 > "/dev/stderr"; exit 1 }
            printf "%s:%s ", tolower($1), fins }' "$SIGNOFF_NETLIST") || fail "cannot list the arbiter devices"
    [ "$(echo "$devices" | wc -w)" -ge 10 ] || fail "the arbiter has only $(echo "$devices" | wc -w) devices"

    {
        char_deck_head "Arbiter offset over mismatch seeds"
        cat <<DECK
.param cw=0.15f

* arbiter, its inputs loaded like the detector that shares them
$(char_instance Xarb arbiter a=inj_edge b=nat_edge)
Cload_pfd_a inj_edge 0 1f
Cload_pfd_b nat_edge 0 1f
Cload_pfd_w sel_pd 0 1f
Cload_early early 0 1f
$(for net in inj_edge nat_edge sel_pd; do echo "Cw_$net $net 0 {cw*cscale}"; done)

* edges at 0.2 ns, the window around them, and swap
Vinj inj_src 0 pulse(0 $SIGNOFF_VDD 0.19n 15p 15p 63p 1n)
Rinj inj_src inj_edge 300
Vnat nat_src 0 pulse(0 $SIGNOFF_VDD 0.19n 15p 15p 63p 1n)
Rnat nat_src nat_edge 300
Vwin win_src 0 pulse(0 $SIGNOFF_VDD 0.16n 15p 15p 63p 1n)
Rwin win_src sel_pd 300
Vswap swap_src 0 dc 0
Rswap swap_src swap 1k

.control
option numdgt=12
option klu
option rshunt=1e12
let vsup = $SIGNOFF_VDD
foreach seed $char_arbiter_seeds
  setseed \$seed
$(for device in $devices; do
    echo "  let dv = $char_arbiter_sigma / sqrt(${device#*:}) * sgauss(0)"
    echo "  alter @n.xarb.${device%%:*}[delvtrand] = \$&dv"
done)
  echo "draws \$seed \$&@n.xarb.${devices%%:*}[delvtrand]"
  foreach sw 0 1
    let level = vsup * \$sw
    alter vswap dc = \$&level
    let lo = -3.2e-12
    let hi = 3.2e-12
    let step = 0
    while step < 6
      let error = (lo + hi) / 2
      let t_inj = 0.19e-9 - error / 2
      let t_nat = 0.19e-9 + error / 2
      alter @vinj[pulse] = [ 0 \$&vsup \$&t_inj 15p 15p 63p 1n ]
      alter @vnat[pulse] = [ 0 \$&vsup \$&t_nat 15p 15p 63p 1n ]
      let reached = 0
      let decided = -1
      tran 5p 0.4n 0 5p uic
      let reached = time[length(time) - 1]
      meas tran decided find v(early) at=0.39n
      if reached < 0.399e-9 or decided < 0
        echo "arbiter_failed \$seed \$sw \$&error"
      end

      * Next to the threshold the latch can still be resolving when early is read, and its level decides
      if decided > 0.1 * vsup and decided < 0.9 * vsup
        echo "arbiter_slow \$seed \$sw \$&error \$&decided"
      end

      * With swap 0 early is high when the injected edge leads, with swap 1 when it lags
      let high_side = 0
      if decided > vsup / 2
        let high_side = 1
      end
      if \$sw = 1
        let high_side = 1 - high_side
      end
      if high_side
        let hi = error
      else
        let lo = error
      end
      destroy all
      let step = step + 1
    end
    let threshold = (lo + hi) / 2
    echo "threshold \$seed \$sw \$&threshold"
  end
end
echo deck_complete
.endc
.end
DECK
    } > "$folder/$deck"
    run_deck "$folder" "$deck"
    ! grep -q '^arbiter_failed' "$folder/arbiter.log" || fail "an arbiter run stopped early (see $folder/arbiter.log)"
    grep '^arbiter_slow' "$folder/arbiter.log" \
        | awk '{ printf "# arbiter seed %s swap %s at %.2f ps still resolving when read, at %.3f V\n", $2, $3, $4 * 1e12, $5 }' || true

    # Take the seed whose swapped offset is largest
    awk -v seeds="$char_arbiter_seeds" '
        function bad(message) { print "error: " message > "/dev/stderr"; failed = 1; exit 1 }
        $1 == "threshold" { value[$2, $3] = $4 }
        $1 == "draws" { draw[$2] = $3 }
        END {
            count = split(seeds, seed, " "); worst = -1
            for (k = 1; k <= count; k++) {
                s = seed[k]
                if (!((s, 0) in value) || !((s, 1) in value)) bad("no thresholds for seed " s)
                for (sw = 0; sw <= 1; sw++) if (value[s, sw] > 3.1e-12 || value[s, sw] < -3.1e-12) bad("seed " s " lies outside 3.2 ps")
                mean = (value[s, 0] + value[s, 1]) / 2
                printf "# arbiter seed %s: %.3f ps unswapped, %.3f ps with swap, draw %s V\n", s, value[s, 0] * 1e12, mean * 1e12, draw[s]
                size = mean < 0 ? -mean : mean
                if (size > worst) { worst = size; chosen = s } }
            if (draw[seed[1]] == draw[seed[2]]) bad("two seeds drew the same mismatch")
            printf "arbiter_offset_s = %.4e\narbiter_offset_raw_s = %.4e\n", (value[chosen, 0] + value[chosen, 1]) / 2, value[chosen, 0]
            printf "# worst arbiter seed %s\n", chosen }' "$folder/arbiter.log" > "$folder/arbiter.txt" \
        || fail "no arbiter offset from $folder/arbiter.log"
    grep '^#' "$folder/arbiter.txt"
}

# Measure every block figure of the loop model at this corner and write the parameter file
characterise() {
    local folder=$1 params=$2 wall
    need_signoff
    char_folder=$folder
    mkdir -p "$folder"
    wall=$(date +%s.%N)
    char_cpu
    local cpu_start=$char_cpu_seconds

    # Check that every block port has a net here, in this shell so that a miss stops the bench
    local cell
    for cell in bias ring miller_div2 cml_div2 cml2cmos tspc_div4 pfd arbiter charge_pump; do
        char_instance Xcheck "$cell" > /dev/null
    done

    # Ring, chain and their noise at the lock point
    char_step "ring period table and lock point" char_ring "$folder/ring"
    char_step "select window and divider pins" char_chain "$folder/chain"
    char_lead=$(awk '$1 == "detector_lead_s" { print $2 }' "$folder/chain/window.txt")
    char_width=$(awk '$1 == "detector_width_s" { print $2 }' "$folder/chain/window.txt")
    char_number "detector window lead" "$char_lead" 5e-12 150e-12
    char_number "detector window width" "$char_width" 20e-12 200e-12
    char_step "ring sensitivity" char_ring_isf "$folder/isf"
    char_step "ring noise" char_ring_noise "$folder/noise" "$folder/isf/isf.txt"
    char_ring_spectrum "$folder/noise/ring_noise.log" "$folder/noise/ring_spectrum.txt"
    char_ring_load=$(awk '$1 == "ring_vctrl_load_f" { print $2 }' "$folder/noise/ring_spectrum.txt")
    char_ring_gate=$(awk '$1 == "ring_gate_current_a" { print $2 }' "$folder/noise/ring_spectrum.txt")
    char_number "ring control gate load" "$char_ring_load" 1e-15 1e-12
    char_number "ring control gate current" "$char_ring_gate" -1e-6 1e-6

    # Pump, detector and arbiter
    char_step "pump" char_pump "$folder/pump"
    char_step "detector sweep" char_detector "$folder/pump"
    char_pump_figures "$folder/pump"
    char_step "arbiter over mismatch seeds" char_arbiter "$folder/arbiter"

    char_write "$folder" "$params"
    char_cpu
    echo "# characterisation at $SIGNOFF_CORNER took $(awk -v a="$(date +%s.%N)" -v b="$wall" 'BEGIN { printf "%.0f", a - b }') s," \
        "$(awk -v a="$char_cpu_seconds" -v b="$cpu_start" 'BEGIN { printf "%.0f", a - b }') s of CPU"
}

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
        grep '^window_\|^divider_delay_s\|^replaced_shift\|^sel_offset' "$folder/chain/window.txt" | awk '{ printf "%s = %s\n", $1, $2 }'
        echo "# with REF high across the window's opening, whether the ring stops until REF falls, and if so"
        echo "# the next two ring edges and the detector window's end after the fall, and the REF fall that the"
        echo "# select watchdog stands for, after the edge at the opening, while REF stays high"
        grep '^ref_high_stall\|^stall_' "$folder/chain/window.txt" | awk '{ printf "%s = %s\n", $1, $2 }'
        echo
        echo "# noise at the lock point, ring in dBc/Hz and pump in A^2/Hz"
        awk '$1 == "ring_jitter_s" { printf "ring_jitter_s = %s\n", $2 } $1 == "ring_noise" { print }' "$folder/noise/ring_spectrum.txt"
        grep '^pump_noise' "$folder/pump/pump_figures.txt"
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
                "ring_jitter_s divider_delay_s sel_offset replaced_shift window_early_s window_late_s ref_high_stall", need, " ")
            for (i = 1; i <= n; i++) if (!(need[i] in key)) bad("no key " need[i])
            if (rows["ring_period"] < 48 || rows["pump_offset"] < 3 || rows["trim_offset"] < 5 || rows["detector_pulse"] < 10 \
                || rows["ring_noise"] < 10 || rows["pump_noise"] < 10) bad("a table is short") }' "$1" \
        || fail "the parameter file $1 is incomplete"
}
