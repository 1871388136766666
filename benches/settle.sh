#!/usr/bin/env bash
# Settling run of the two-run form
source benches/common.sh
source benches/ring_table.sh
source benches/lock_point.sh
need_signoff

run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
target_ghz=6.4
lock_window_ps=8
hold_cycles=${SETTLE_HOLD_CYCLES:-10}
errors_ps=${SETTLE_ERRORS_PS:-"20 -20"}
trim_code=${SETTLE_TRIM_CODE:-0}
jobs=${SETTLE_JOBS:-2}
step=${SETTLE_STEP:-2p}
max_step=${SETTLE_MAX_STEP:-5p}
write_spiceinit "$run"
[ -x /usr/bin/time ] || fail "no /usr/bin/time to count the runs' CPU time"

# Run a deck and count its CPU seconds into DECK.cpu
timed_deck() {
    local folder=$1 deck=$2
    /usr/bin/time -f "%U %S" -o "$folder/${deck%.sp}.time" bash -c "$(declare -f fail run_deck); run_deck '$folder' '$deck'" \
        || fail "ngspice failed on $deck (see $folder/${deck%.sp}.log)"
    awk 'NF == 2 { printf "%.1f\n", $1 + $2 }' "$folder/${deck%.sp}.time" > "$folder/${deck%.sp}.cpu"
}

# Find the lock point of the transistor ring at this corner, in the characterisation's band
# At ss_hot the ring table's band nearest 6.4 GHz at vmid was 14, at 0.27 V, where the chain step
# found no edge at the window opening, while the characterisation's band is 13, at 0.40 V, where
# the model bench's chain step runs (commit 3ed9514). The chain step and the injection sweep
# below run at the characterisation's lock point, as the model bench's do.
source benches/characterise.sh
char_ring "$run/ring"
band_fit "$run/lock" "$char_band" "$target_ghz"
read -r band vctrl_lock period_slope < "$run/lock/lock_point.txt"

# Stop a run once it has held lock, or after the cycles that the slowest loop allowed needs to
# hold it from the largest start error. At the floor of 0.06 on G/(1 + k) the error falls by 6% a
# cycle, so 20 ps takes 15 cycles to enter the lock window; three more cycles are spare.
gain_floor=0.06
max_cycles=${SETTLE_MAX_CYCLES:-$(awk -v errors="$errors_ps" -v w="$lock_window_ps" -v g="$gain_floor" -v h="$hold_cycles" '
    BEGIN { n = split(errors, e, " "); for (i = 1; i <= n; i++) { a = e[i] < 0 ? -e[i] : e[i]; if (a > worst) worst = a }
            enter = worst > w ? log(worst / w) / -log(1 - g) : 0; printf "%d", int(enter) + (enter > int(enter)) + h + 3 }')}
echo "# runs stop after $hold_cycles held cycles or $max_cycles cycles"

# Measure the ring's shift after an injected edge at this lock point, or take a table written
# by hand, which every figure of the run then depends on
if [ -n "${SETTLE_INJECTION_TABLE:-}" ]; then
    injection_file=$SETTLE_INJECTION_TABLE
    [ -f "$injection_file" ] || fail "no injection table $injection_file"
    echo "# injection shift from $injection_file, not measured in this run"
else
    declare -F char_injection > /dev/null || fail "the characterisation has no injection step (char_injection) to measure the ring's shift"

    # Place the sweep's window where the chain step finds the select window, as the model bench does
    char_chain "$run/chain"
    char_injection "$run/injection" "$char_band" "$char_vctrl_lock" \
        "$(awk '$1 == "window_early_s" { print $2 }' "$run/chain/window.txt")" \
        "$(awk '$1 == "window_late_s" { print $2 }' "$run/chain/window.txt")"
    injection_file=$run/injection/injection.txt
fi
awk '$1 == "injection_shift" { print $2, $3 }' "$injection_file" | sort -g > "$run/injection_shift.txt"
[ "$(wc -l < "$run/injection_shift.txt")" -ge 9 ] || fail "fewer than 9 injection_shift rows in $injection_file"
awk 'BEGIN { printf ".func injection_shift(e) {pwl(min(max(e, " }
    { x[NR] = $1; y[NR] = $2 }
    END { printf "%s), %s)", x[1], x[NR]; for (i = 1; i <= NR; i++) printf ", %s, %s", x[i], y[i]; print ")}" }' \
    "$run/injection_shift.txt" > "$run/injection_shift.inc"
echo "# injection shift: $(awk '{ printf "%s%.2f ps at %.1f ps", (NR > 1 ? ", " : ""), $2 * 1e12, $1 * 1e12 }' "$run/injection_shift.txt")"

# Print the shift after an injected edge with the given error, held at the table's ends
shift_at() {
    awk -v e="$1" '{ x[NR] = $1; y[NR] = $2 }
        END { if (e <= x[1]) { print y[1]; exit } if (e >= x[NR]) { print y[NR]; exit }
              for (i = 1; x[i + 1] < e; i++); printf "%.6e\n", y[i] + (y[i + 1] - y[i]) * (e - x[i]) / (x[i + 1] - x[i]) }' \
        "$run/injection_shift.txt"
}

# The phase-domain stand-in's edges are smooth functions of counts that rise linearly in time,
# so the truncation error control times them; at trtol 0.3 its injected error holds within
# 0.05 ps from cycle to cycle, where the default let it wander by 1 ps. Between windows the
# step may grow to max_step.
options=".option method=trap trtol=0.3"

# Print the measurements of the first select window after FROM: SEL, SEL_PD, the natural
# edge, the ring's feedback node and the mux select, which opens on OPEN (rise or fall)
# through LEVEL
select_edges() {
    local from=$1 sel=$2 sel_pd=$3 natural=$4 feedback=$5 mux=$6 level=$7 open=$8 close name
    if [ "$open" = rise ]; then close=fall; else close=rise; fi
    for name in sel_rise sel_fall fb_rise fb_fall mux_open mux_close pd_rise pd_fall nat_rise; do
        echo "let $name = -1"
    done
    cat <<MEAS
meas tran sel_rise when $sel=$half rise=1 from=$from
let from = sel_rise + 1e-12
meas tran sel_fall when $sel=$half fall=1 from=\$&from
meas tran fb_rise when $feedback=$half rise=1 from=\$&sel_rise
let from = fb_rise - 120e-12
meas tran fb_fall when $feedback=$half fall=1 from=\$&from
let from = sel_rise - 20e-12
meas tran mux_open when $mux=$level $open=1 from=\$&from
meas tran pd_rise when $sel_pd=$half rise=1 from=\$&from
meas tran nat_rise when $natural=$half rise=1 from=\$&pd_rise
let from = sel_fall - 20e-12
meas tran mux_close when $mux=$level $close=1 from=\$&from
meas tran pd_fall when $sel_pd=$half fall=1 from=\$&from
if sel_rise <= 0 or fb_rise >= sel_fall or fb_fall <= 0 or mux_open <= 0 or mux_close <= 0 or pd_rise <= 0 or pd_fall <= 0 or nat_rise >= pd_fall
  echo "error: no whole select window after $from s"
  quit 1
end
let window = 1e12 * (sel_rise - fb_fall)
echo "sel_open_ps = \$&window"
let window = 1e12 * (sel_fall - fb_rise)
echo "sel_close_ps = \$&window"
let window = 1e12 * (mux_open - fb_rise)
echo "mux_open_ps = \$&window"
let window = 1e12 * (mux_close - fb_rise)
echo "mux_close_ps = \$&window"
let window = 1e12 * (pd_rise - nat_rise)
echo "pd_open_ps = \$&window"
let window = 1e12 * (pd_fall - nat_rise)
echo "pd_close_ps = \$&window"
echo "replaced_edge = \$&fb_rise"
echo "sel_rise = \$&sel_rise"
echo "sel_fall = \$&sel_fall"
MEAS
}

# Time the transistor select path at the lock point, with REF held low, in the first
# select window after 1.8 ns. The stand-ins' windows are fitted to these edges.
cat > "$run/select_fit.sp" <<DECK
Transistor select window
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=trap

Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd
+ sel_gate vdd 0 ring
Xmiller ckp ckn m_p m_n vdd 0 miller_div2
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd 0 cml2cmos
Xtspc i q ckp sel_gate inj_en count_i sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk
+ div_state1 div_state0 vdd 0 tspc_div4
Xpfd inj_edge nat_edge sel_pd up upb dn dnb wide vdd 0 pfd
Xarb inj_edge nat_edge sel_pd swap early vdd 0 arbiter
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* wires and loads as in the top level
$(for net in sel sel_gate ckp ckn inj_edge nat_edge sel_pd m_p m_n ip in qp qn up upb dn dnb; do echo "Cw_$net $net 0 {0.15f*cscale}"; done)
$(for net in i ib q qb fb_clk; do echo "Cload_$net $net 0 2f"; done)
$(for net in div_state1 div_state0 early wide up upb dn dnb; do echo "Cload_$net $net 0 1f"; done)

* VCTRL at the lock point, REF low, injection on, select code 0
Vctl vctl_src 0 dc $vctrl_lock
Rctl vctl_src vctrl 100
$(band_sources "$band")
$(for net in swap sel_code3 sel_code2 sel_code1 sel_code0; do
    echo "V$net ${net}_src 0 dc 0"
    echo "R$net ${net}_src $net 1k"
done)
Vinj inj_src 0 dc {vdd}
Rinj inj_src inj_en 1k
Rcount inj_src count_i 1k
Vref ref_src 0 dc 0
Rref ref_src ref 100

* Start the supply at its level and the coupled clock and buffer nodes at their
* operating points, slightly off balance, as the loop bench does
.ic v(vdd)={vdd}
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015} v(ip)={vdd-0.14} v(in)={vdd-0.16}
.ic v(qp)={vdd-0.14} v(qn)={vdd-0.16}
.ic v(xbuf.ai)={vdd/2+0.01} v(xbuf.aib)={vdd/2-0.01} v(xbuf.aq)={vdd/2+0.01} v(xbuf.aqb)={vdd/2-0.01}
.ic v(xbuf.bi)={vdd/2} v(xbuf.bib)={vdd/2} v(xbuf.bq)={vdd/2} v(xbuf.bqb)={vdd/2}

.control
save v(sel) v(sel_pd) v(nat_edge) v(xring.feedback) v(xring.sel_fb)
tran 2p 4.5n 0 2p uic
$(select_edges 1.8e-9 "v(sel)" "v(sel_pd)" "v(nat_edge)" "v(xring.feedback)" "v(xring.sel_fb)" "$half" fall)
echo deck_complete
.endc
.end
DECK
timed_deck "$run" select_fit.sp
for name in sel_open sel_close mux_open mux_close pd_open pd_close; do
    printf -v "target_$name" "%s" "$(figure "${name}_ps" "$run/select_fit.log")"
done
echo "# transistor select window: SEL ${target_sel_open} ps after the feedback's fall and ${target_sel_close} ps after its rise," \
    "mux ${target_mux_open} to ${target_mux_close} ps and SEL_PD ${target_pd_open} to ${target_pd_close} ps about the replaced edge," \
    "$(cat "$run/select_fit.cpu") CPU s"

# Check the phase-domain ring against the transistor ring's lock point: with the reference
# injected every 2.5 ns, each error is 16 periods less 2.5 ns plus the shift that the error
# before it left, which gives its period and slope about the lock voltage. Two windows in a row
# must give the same period, or the stand-in does not follow its shift.
cat > "$run/ring_fit.sp" <<DECK
Phase-domain ring check
.include $SIGNOFF_HEADER
.include $run/injection_shift.inc
.include $root/model/behavioural/ring_phase.sp
$options

Vdd vdd 0 {vdd}
Xphase ref vctrl band3 band2 band1 band0 ibias_ring ibias_cml inj_en inj_edge nat_edge sel_pd sel sel_gate
+ ckp ckn m_p m_n ip in qp qn i ib q qb fb_clk div_state1 div_state0 vdd 0
+ ring_phase_model vctrl_lock=$vctrl_lock period_slope=$period_slope fit_band=$band
+ mux_open=${target_mux_open}e-12 mux_close=${target_mux_close}e-12
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Iring 0 ibias_ring 20u
Icml 0 ibias_cml 20u

* control voltage, band code, injection on and a reference near the first natural edge
Vctl vctrl 0 dc $vctrl_lock
$(band_sources "$band")
Ven inj_en 0 dc {vdd}
Vref ref_src 0 pulse(0 {vdd} 0.9n 20p 20p {1.25n-20p} 2.5n)
Rref ref_src ref 100
.ic v(xphase.pa)=10 v(xphase.pb)=0

.control
foreach vset $(awk -v v="$vctrl_lock" 'BEGIN { printf "%.5f %.5f %.5f", v - 0.01, v, v + 0.01 }')
  reset
  alter Vctl dc = \$vset
  tran $step 21n 0 $max_step uic
  foreach window 5 6 7
    let ti = -1
    let tn = -1
    meas tran ti when v(inj_edge)=$half rise=\$window
    meas tran tn when v(nat_edge)=$half rise=\$window
    if ti <= 0 or tn <= 0
      echo "error: the phase-domain ring does not lock to the reference"
      quit 1
    end
    let error = tn - ti
    echo "model_error \$vset \$window \$&error"
  end
end
echo deck_complete
.endc
.end
DECK
run_deck "$run" ring_fit.sp
[ "$(grep -c '^model_error' "$run/ring_fit.log")" = 9 ] || fail "the ring check gave no nine errors (see $run/ring_fit.log)"
while read -r tag vset window error; do
    echo "$vset $window $error $(shift_at "$error")"
done < <(grep '^model_error' "$run/ring_fit.log") > "$run/ring_fit.txt"
fit=$(awk '{ key = $1; if (!(key in first)) { order[++n] = key; first[key] = 1 }
            if ($2 > 5) { t = (2.5e-9 + $3 - shift) / 16; p[key, $2] = t } shift = $4 }
    END { if (n != 3) exit 1
          for (i = 1; i <= 3; i++) { d = p[order[i], 7] - p[order[i], 6]; if (d < 0) d = -d; if (d > worst) worst = d }
          printf "%.3f %.2f %.4f", p[order[2], 7] * 1e12, (p[order[3], 7] - p[order[1], 7]) / (order[3] - order[1]) * 1e12, worst * 1e12 }' \
    "$run/ring_fit.txt") || fail "the ring check gave no three VCTRL values (see $run/ring_fit.txt)"
read -r fit_period fit_slope fit_spread <<< "$fit"
echo "# phase-domain ring: $fit_period ps at $vctrl_lock V, $fit_slope ps/V, windows 6 and 7 apart by $fit_spread ps"
awk -v t="$fit_period" -v s="$fit_slope" -v want="$period_slope" -v spread="$fit_spread" \
    'BEGIN { w = want * 1e12; d = (s - w) / w; exit !(t > 156.2 && t < 156.3 && d < 0.03 && d > -0.03 && spread < 0.02) }' \
    || fail "the phase-domain ring misses 156.25 ps or $period_slope s/V, or does not follow its shift"

# Start the stand-in's select window, in seconds about the feedback's edges, at the transistor's
sel_open=${target_sel_open}e-12
sel_close=${target_sel_close}e-12
mux_open=${target_mux_open}e-12
mux_close=${target_mux_close}e-12
pd_open=${target_pd_open}e-12
pd_close=${target_pd_close}e-12

# Print the trim code as sources through 1 kohm, two's complement, as the logic drives it
trim_sources() {
    local bit level
    for bit in 6 5 4 3 2 1 0; do
        if (( (trim_code & 127) >> bit & 1 )); then level="{vdd}"; else level=0; fi
        echo "Vtrim$bit trim${bit}_src 0 dc $level"
        echo "Rtrim$bit trim${bit}_src trim$bit 1k"
    done
}

# Write the top level with the phase-domain stand-in in place of the ring and dividers, and
# with behavioural detectors too if asked; print the count of stand-ins
# stand_in_top DETECTORS FILE
stand_in_top() {
    local detectors=$1 file=$2
    awk -v phase="Xphase ref vctrl band3 band2 band1 band0 ibias_ring ibias_cml inj_en inj_edge nat_edge sel_pd sel sel_gate
+ ckp ckn m_p m_n ip in qp qn i ib q qb fb_clk div_state1 div_state0 vdd vss
+ ring_phase_model cw={cw} vctrl_lock=$vctrl_lock period_slope=$period_slope fit_band=$band
+ sel_open=$sel_open sel_close=$sel_close mux_open=$mux_open mux_close=$mux_close pd_open=$pd_open pd_close=$pd_close" '
        /^\.subckt mdll_top / { sub(/mdll_top/, "settle_top") }
        /^\.ends mdll_top/ { sub(/mdll_top/, "settle_top") }
        /^X(ring|miller|cml|buf|tspc) / { skip = 1; if ($1 == "Xring") print phase; next }
        skip && /^\+/ { next }
        { skip = 0; print }' "$root/blocks/mdll_top.sp" > "$file"
    if [ "$detectors" = behavioural ]; then
        sed -i -e 's/ bias cw=/ bias_model cw=/' -e 's/ pfd cw=/ pfd_model cw=/' \
            -e 's/ arbiter cw=/ arbiter_model cw=/' -e 's/ charge_pump cw=/ charge_pump_model cw=/' "$file"
    fi
    grep -c '_model cw=' "$file"
}

# Write a settling deck: its detectors, VCTRL start, injection start, control lines and the
# initial conditions of the transistor blocks, if any
settle_deck() {
    local deck=$1 detectors=$2 vctrl_start=$3 enable=$4 control=$5 detector_ic=${6:-} substitutions top=$run/${1%.sp}_top.sp
    substitutions=$(stand_in_top "$detectors" "$top")
    if [ "$detectors" = behavioural ]; then
        [ "$substitutions" = 5 ] || fail "expected 5 stand-ins in the behavioural top, found $substitutions"
    else
        [ "$substitutions" = 1 ] || fail "expected 1 stand-in in the settling top, found $substitutions"
    fi
    cat > "$run/$deck" <<DECK
Seiquad settling loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/model/behavioural/behavioural_blocks.sp
.include $run/injection_shift.inc
.include $root/model/behavioural/ring_phase.sp
.include $top
.param ref_delay=10n
$options

Vdd vdd 0 {vdd}
Xtop ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold acq_up acq_dn pump_en inj_en count_i swap sel_code3 sel_code2 sel_code1 sel_code0
+ i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd 0
+ settle_top

* outputs loaded as in the PHY and the logic
$(for net in i ib q qb fb_clk; do echo "Cload_$net $net 0 2f"; done)
$(for net in div_state1 div_state0 early wide vhi vlo; do echo "Cload_$net $net 0 1f"; done)

* Hold the reference low until its first rising edge at ref_delay
Vref ref_src 0 pulse(0 {vdd} {ref_delay} 20p 20p {1.25n-20p} 2.5n)
Rref ref_src ref 100

* logic inputs: band $band, trim $trim_code, loop closed, select code 0, injection on before
* the first reference edge, so that no select window before it moves VCTRL
$(band_sources "$band")
$(trim_sources)
$(for net in hold acq_up acq_dn swap sel_code3 sel_code2 sel_code1 sel_code0; do
    echo "V$net ${net}_src 0 dc 0"
    echo "R$net ${net}_src $net 1k"
done)
Vinj inj_src 0 pwl(0 0 $enable 0 {$enable+20p} {vdd})
Rinj inj_src inj_en 1k
Rcount inj_src count_i 1k
Vpump pump_src 0 dc {vdd}
Rpump pump_src pump_en 1k

* Preset VCTRL and start the ring's phase 10 periods into its count. Every run starts with
* uic, because the pump's operating point does not converge at ff_cold in the loop, so the
* transistor blocks start from their own operating point with REF, the edges and SEL_PD low.
.ic v(vdd)={vdd} v(xtop.vctrl)=$vctrl_start v(xtop.xphase.pa)=10 v(xtop.xphase.pb)=0
$detector_ic

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
$control
echo deck_complete
.endc
.end
DECK
}

# Run the behavioural loop with REF held low and time its first select window after 0.8 ns.
# The stand-in's count starts 10 periods in, so the settling runs start at the first window
# that leaves room for the injection enable.
align_run() {
    local deck=$1
    settle_deck "$deck" behavioural "$vctrl_lock" 1e-12 "
save v(xtop.sel) v(xtop.sel_pd) v(xtop.nat_edge) v(xtop.xphase.feedback) v(xtop.xphase.mux_level)
tran $step 3.6n 0 $max_step uic
$(select_edges 0.8e-9 "v(xtop.sel)" "v(xtop.sel_pd)" "v(xtop.nat_edge)" "v(xtop.xphase.feedback)" "v(xtop.xphase.mux_level)" 0.5 rise)"
    run_deck "$run" "$deck"
}

# Fit the stand-in's select window to the transistor's: move each edge by its miss and repeat
# until every edge lies within 0.5 ps
# At ff_cold the mux opening moved by up to 1.7 ps from pass to pass while the fit moved it by
# 0.3 ps (commit 09980cb), so after six passes the best pass is taken if it lies within 1 ps.
shift_ps() {
    awk -v t="$1" -v m="$(figure "$2" "$run/align_$pass.log")" 'BEGIN { printf "%.4f", t - m }'
}
declare -A miss best_edges
best=""
for pass in 1 2 3 4 5 6; do
    align_run "align_$pass.sp"
    worst=0
    for name in sel_open sel_close mux_open mux_close pd_open pd_close; do
        target=target_$name
        miss[$name]=$(shift_ps "${!target}" "${name}_ps")
        worst=$(awk -v w="$worst" -v d="${miss[$name]}" 'BEGIN { if (d < 0) d = -d; print (d > w) ? d : w }')
    done
    echo "# select fit, pass $pass: worst edge $worst ps from the transistor's"
    if [ -z "$best" ] || awk -v w="$worst" -v b="$best" 'BEGIN { exit !(w < b) }'; then
        best=$worst best_pass=$pass
        for name in sel_open sel_close mux_open mux_close pd_open pd_close; do
            best_edges[$name]=${!name}
        done
    fi
    awk -v w="$worst" 'BEGIN { exit !(w <= 0.5) }' && break
    for name in sel_open sel_close mux_open mux_close pd_open pd_close; do
        printf -v "$name" "%s" "$(awk -v x="${!name}" -v d="${miss[$name]}" 'BEGIN { printf "%.4fe-12", x * 1e12 + d }')"
    done
done
awk -v b="$best" 'BEGIN { exit !(b <= 1) }' || fail "the stand-in's select window stays $best ps from the transistor's"
if [ "$best_pass" != "$pass" ]; then
    echo "# select fit: pass $best_pass taken, worst edge $best ps from the transistor's"
fi
for name in sel_open sel_close mux_open mux_close pd_open pd_close; do
    printf -v "$name" "%s" "${best_edges[$name]}"
done
cp "$run/align_$best_pass.log" "$run/align.log"
replaced=$(figure replaced_edge "$run/align.log")
echo "# stand-in select window about the feedback: SEL $sel_open and $sel_close s, mux $mux_open and $mux_close s," \
    "SEL_PD $pd_open and $pd_close s"
echo "# first select window $(figure sel_rise "$run/align.log") to $(figure sel_fall "$run/align.log") s, replaced edge at $replaced s"
enable=$(awk -v t="$replaced" 'BEGIN { printf "%.5e", t - 0.7e-9 }')

# Place the reference and run the loop around the transistor bias, detectors and pump
# settle_from ERROR_PS
settle_from() {
    local error_ps=$1 name error vctrl_start guess placed ref_start
    name=settle_$(echo "$error_ps" | tr -- - m)
    error=$(awk -v e="$error_ps" 'BEGIN { printf "%.4e", e * 1e-12 }')

    # Preset VCTRL where the ring, left to itself, holds the start error from cycle to cycle:
    # 16 periods then fill the reference period plus the error less the shift that it leaves.
    vctrl_start=$(awk -v v="$vctrl_lock" -v s="$period_slope" -v e="$error" -v shift="$(shift_at "$error")" \
        'BEGIN { printf "%.5f", v + (e - shift) / 16 / s }')

    # Find the natural edge of the first window after injection starts, with REF held low.
    # The VCTRL preset moves the ring's phase by a sixteenth of that sum a period, so this
    # edge lies tens of picoseconds from the alignment run's.
    settle_deck "${name}_natural.sp" behavioural "$vctrl_start" "$enable" "
let w_open = -1
let w_close = -1
let nat_first = -1
let fb_rise = -1
tran $step $(awk -v t="$replaced" 'BEGIN { printf "%.5e", t + 0.5e-9 }') 0 $max_step uic
meas tran w_open when v(xtop.sel_pd)=$half rise=1 from=$enable
let from = w_open + 1e-12
meas tran w_close when v(xtop.sel_pd)=$half fall=1 from=\$&from
meas tran nat_first when v(xtop.nat_edge)=$half rise=1 from=\$&w_open
let from = nat_first - 100e-12
meas tran fb_rise when v(xtop.xphase.feedback)=$half rise=1 from=\$&from
if w_open <= 0 or w_close <= w_open or nat_first <= w_open or nat_first >= w_close or fb_rise <= 0 or fb_rise >= nat_first
  echo \"error: no natural edge in the first window\"
  quit 1
end
echo \"natural_edge = \$&nat_first\"
echo \"replaced_edge = \$&fb_rise\""
    run_deck "$run" "${name}_natural.sp"
    natural=$(figure natural_edge "$run/${name}_natural.log")

    # Place the reference's 50% point the error ahead of the replaced feedback edge, where
    # the mux compares them, and correct it once by the error that the behavioural detectors
    # see. The source's 50% point lies 10 ps after its delay and the receiver adds about 8 ps.
    guess=$(awk -v t="$(figure replaced_edge "$run/${name}_natural.log")" -v e="$error" 'BEGIN { printf "%.5e", t - e - 18e-12 }')
    settle_deck "${name}_place.sp" behavioural "$vctrl_start" "$enable" "
let inj_first = -1
let nat_first = -1
alterparam ref_delay = $guess
reset
tran $step $(awk -v t="$natural" 'BEGIN { printf "%.5e", t + 0.2e-9 }') 0 $max_step uic
meas tran inj_first when v(xtop.inj_edge)=$half rise=1 from=$(awk -v t="$natural" 'BEGIN { printf "%.5e", t - 80e-12 }')
meas tran nat_first when v(xtop.nat_edge)=$half rise=1 from=$(awk -v t="$natural" 'BEGIN { printf "%.5e", t - 80e-12 }')
if inj_first <= 0 or nat_first <= 0
  echo \"error: no injected edge in the first window\"
  quit 1
end
let first_error = nat_first - inj_first
echo \"placed_error = \$&first_error\""
    run_deck "$run" "${name}_place.sp"
    placed=$(figure placed_error "$run/${name}_place.log")
    ref_start=$(awk -v g="$guess" -v p="$placed" -v e="$error" 'BEGIN { printf "%.5e", g + p - e }')
    echo "# start $error_ps ps: VCTRL $vctrl_start V, natural edge at $natural s, placed error $placed s, reference delay $ref_start s"

    # Take the transistor bias, detectors and pump's operating point at the VCTRL preset
    cat > "$run/${name}_op.sp" <<DECK
Detector and pump operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
Xpfd inj_edge nat_edge sel_pd up upb dn dnb wide vdd 0 pfd
Xarb inj_edge nat_edge sel_pd swap early vdd 0 arbiter
Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 0 vdd vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vdd 0 charge_pump
$(trim_sources)
Vinj inj_edge 0 0
Vnat nat_edge 0 0
Vsel sel_pd 0 0
Vswap swap 0 0
Vctrl vctrl 0 $vctrl_start
.control
op
print all > ${name}_op.txt
echo deck_complete
.endc
.end
DECK
    run_deck "$run" "${name}_op.sp"
    detector_ic=$(awk '$2 == "=" && $1 !~ /#branch$/ && $1 !~ /^(inj_edge|nat_edge|sel_pd|swap|vctrl|vdd|trim[0-6]|trim[0-6]_src)$/ {
            node = ($1 ~ /^(wide|early|vhi|vlo)$/) ? $1 : "xtop." $1; printf ".ic v(%s)=%s\n", node, $3 }' "$run/${name}_op.txt")
    [ -n "$detector_ic" ] || fail "no operating point in $run/${name}_op.txt"

    # Run again at a 2 ps step limit if the run stops with a timestep too small
    # At ff_cold, with a 20 ps limit, the runs stopped at the bias and pump nodes (ptn, kick,
    # ibias_cp, inj_edge) with trap or Gear's method, trtol 0.3 or 1, gmin raised, itl4 at 100 or
    # looser tolerances, and at limits of 10 to 25 ps. At 5 ps the run from +20 ps held 10 cycles
    # in 51 CPU s, and at 2 ps in 93 CPU s (commit 3ed9514), as the loop bench's runs at 2 ps do.
    local limit
    for limit in $max_step 2p; do
        settle_deck "$name.sp" transistor "$vctrl_start" "$enable" "
alterparam ref_delay = $ref_start
reset
save v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(wide) v(xtop.vctrl)
$(held_stop_control "$ref_start" "$max_cycles" "$hold_cycles" "$lock_window_ps" "$step" "$limit")
wrdata $name.txt v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(wide) v(xtop.vctrl)" "$detector_ic"
        timed_deck "$run" "$name.sp"
        grep -q "Timestep too small" "$run/$name.log" || break
        echo "# $name stopped with a timestep too small at a step limit of $limit" \
            "($(grep -m1 -o 'time = [-+.0-9e]*' "$run/$name.log") s)"
    done
    check_finished "$run" "$name.sp"
    echo "# settling run from $error_ps ps: $(grep -c '^check cycle' "$run/$name.log") reference cycles, $(cat "$run/$name.cpu") CPU s"

    # Reduce it to the first error and the cycles held
    "$bin/injected_error" --wave "$run/$name.txt" --inj "v(xtop.inj_edge)" --nat "v(xtop.nat_edge)" \
        --window "v(xtop.sel_pd)" --wide "v(wide)" --threshold "$half" --list "$run/$name.errors" \
        --from "$(awk -v t="$ref_start" 'BEGIN { printf "%.5e", t - 0.1e-9 }')" \
        > "$run/$name.fig" || fail "no injected errors from $name"
    "$bin/held_cycles" --errors "$run/$name.errors" --lock-ps "$lock_window_ps" > "$run/$name.held" \
        || fail "no held cycles from $name"
    echo "# $name: first error $(figure first_error_ps "$run/$name.fig") ps, $(figure held_cycles "$run/$name.held") cycles held," \
        "wide in $(figure wide_cycles "$run/$name.fig")"
    sed 's/^/#   /' "$run/$name.errors"
}

# Settle from each starting error, as many runs at a time as asked
pids=()
for error_ps in $errors_ps; do
    settle_from "$error_ps" > "$run/settle_$(echo "$error_ps" | tr -- - m).out" 2>&1 &
    pids+=($!)
    if (( ${#pids[@]} >= jobs )); then
        wait "${pids[0]}" || true
        pids=("${pids[@]:1}")
    fi
done
for pid in "${pids[@]}"; do
    wait "$pid" || true
done

# Take the worse of the runs
for error_ps in $errors_ps; do
    cat "$run/settle_$(echo "$error_ps" | tr -- - m).out"
done
first_min=""
held_min=""
for error_ps in $errors_ps; do
    name=settle_$(echo "$error_ps" | tr -- - m)
    first=$(figure first_error_ps "$run/$name.fig")
    held=$(figure held_cycles "$run/$name.held")
    first=$(awk -v f="$first" 'BEGIN { printf "%.3f", f < 0 ? -f : f }')
    first_min=$(awk -v a="$first_min" -v b="$first" 'BEGIN { print (a == "" || b < a) ? b : a }')
    held_min=$(awk -v a="$held_min" -v b="$held" 'BEGIN { print (a == "" || b < a) ? b : a }')
done

echo "settle_band = $band"
echo "settle_trim_code = $trim_code"
echo "first_error_ps = $first_min"
echo "held_cycles = $held_min"
