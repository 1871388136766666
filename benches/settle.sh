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
cycles=${SETTLE_CYCLES:-18}
errors_ps=${SETTLE_ERRORS_PS:-"20 -20"}
step=2p
write_spiceinit "$run"

# Find the lock point of the transistor ring at this corner
lock_point "$run/lock" "$target_ghz"
read -r band vctrl_lock period_slope < "$run/lock/lock_point.txt"

# Tighten the truncation error control for the 2 ps step. At the default the
# behavioural ring's edges lock to the time points and its period moves by
# whole steps.
options=".option method=trap trtol=0.3"

# Fit the behavioural ring's speed to 156.25 ps at the lock voltage
cat > "$run/ring_fit.sp" <<DECK
Behavioural ring fit
.include $SIGNOFF_HEADER
.include $root/model/behavioural/behavioural_blocks.sp
.param ring_trim=1
$options

Vdd vdd 0 {vdd}
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd 0
+ ring_model vctrl_lock=$vctrl_lock period_slope=$period_slope fit_band=$band speed_trim={ring_trim}
Cload_ckp ckp 0 1f
Cload_ckn ckn 0 1f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Cload_gate sel_gate 0 1f
Iring 0 ibias_ring 20u

* control voltage, band code, reference and select held
Vctl vctrl 0 dc $vctrl_lock
$(band_sources "$band")
Vref ref_src 0 dc 0
Rref ref_src ref 100
Vsel sel_src 0 dc 0
Rsel sel_src sel 1k
.ic v(xring.s1)=$vdd v(xring.s2)=0 v(xring.s3)=$half

.control
let ta = -1
let tb = -1

* Measure the untrimmed period at the lock voltage
tran $step 2n 0 $step
meas tran ta when v(xring.s3)=$half rise=3
meas tran tb when v(xring.s3)=$half rise=8
if ta <= 0 or tb <= ta
  echo "error: the behavioural ring does not run"
  quit 1
end
let trim = (tb - ta) / 5 / 156.25e-12
set trim = "\$&trim"
echo "ring_trim = \$trim"

* Measure the trimmed period around the lock voltage
alterparam ring_trim = \$trim
reset
foreach vset $(awk -v v="$vctrl_lock" 'BEGIN { printf "%.5f %.5f %.5f", v - 0.03, v, v + 0.03 }')
  alter Vctl dc = \$vset
  let ta = -1
  let tb = -1
  tran $step 2n 0 $step
  meas tran ta when v(xring.s3)=$half rise=3
  meas tran tb when v(xring.s3)=$half rise=8
  if ta <= 0 or tb <= ta
    echo "error: the trimmed ring does not run"
    quit 1
  end
  let period = (tb - ta) / 5
  echo "model_row \$vset \$&period"
  destroy all
end
echo deck_complete
.endc
.end
DECK
run_deck "$run" ring_fit.sp
ring_trim=$(figure ring_trim "$run/ring_fit.log")
fit=$(awk 'BEGIN { n = 0 } /^model_row/ { v[n] = $2; t[n] = $3; n++ }
    END { if (n != 3) exit 1; printf "%.3f %.2f", t[1] * 1e12, (t[2] - t[0]) / (v[2] - v[0]) * 1e12 }' \
    "$run/ring_fit.log") || fail "the ring fit gave no three rows (see $run/ring_fit.log)"
echo "# behavioural ring: trim $ring_trim, ${fit% *} ps at $vctrl_lock V, ${fit#* } ps/V"
awk -v t="${fit% *}" -v s="${fit#* }" -v want="$period_slope" \
    'BEGIN { w = want * 1e12; d = (s - w) / w; exit !(t > 156.0 && t < 156.5 && d < 0.03 && d > -0.03) }' \
    || fail "the trimmed ring misses 156.25 ps or $period_slope s/V"

# Write the top level with the fitted stand-ins in place of ring and dividers
stand_in_top() {
    local detectors=$1
    sed -e 's/^\.subckt mdll_top /.subckt settle_top /' \
        -e 's/^\.ends mdll_top/.ends settle_top/' \
        -e 's/^+ cw=0.15f miller_wire=1$/+ cw=0.15f miller_wire=1 ring_trim=1/' \
        -e "s/ ring cw={cw}\$/ ring_model cw={cw} vctrl_lock=$vctrl_lock period_slope=$period_slope fit_band=$band speed_trim={ring_trim}/" \
        -e 's/ miller_div2 cw=/ miller_div2_model cw=/' \
        -e 's/ cml_div2 cw=/ cml_div2_model cw=/' \
        -e 's/ cml2cmos cw=/ cml2cmos_model cw=/' \
        -e 's/ tspc_div4 cw=/ tspc_div4_model cw=/' \
        "$root/blocks/mdll_top.sp" > "$run/settle_top.sp"
    if [ "$detectors" = behavioural ]; then
        sed -i -e 's/ bias cw=/ bias_model cw=/' -e 's/ pfd cw=/ pfd_model cw=/' \
            -e 's/ arbiter cw=/ arbiter_model cw=/' -e 's/ charge_pump cw=/ charge_pump_model cw=/' "$run/settle_top.sp"
    fi
    grep -c '_model cw=' "$run/settle_top.sp"
}

# Write a settling deck: its detectors, VCTRL start, injection start and control lines
settle_deck() {
    local deck=$1 detectors=$2 vctrl_start=$3 enable=$4 control=$5 substitutions
    substitutions=$(stand_in_top "$detectors")
    if [ "$detectors" = behavioural ]; then
        [ "$substitutions" = 9 ] || fail "expected 9 stand-ins in the behavioural top, found $substitutions"
    else
        [ "$substitutions" = 5 ] || fail "expected 5 stand-ins in the settling top, found $substitutions"
    fi
    cp "$run/settle_top.sp" "$run/${deck%.sp}_top.sp"
    cat > "$run/$deck" <<DECK
Seiquad settling loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/model/behavioural/behavioural_blocks.sp
.include $run/${deck%.sp}_top.sp
.param ring_trim=$ring_trim ref_delay=10n
$options

Vdd vdd 0 {vdd}
Xtop ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold acq_up acq_dn inj_en swap sel_code3 sel_code2 sel_code1 sel_code0
+ i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd 0
+ settle_top ring_trim={ring_trim}

* outputs loaded as in the PHY and the logic
$(for net in i ib q qb fb_clk; do echo "Cload_$net $net 0 2f"; done)
$(for net in div_state1 div_state0 early wide vhi vlo; do echo "Cload_$net $net 0 1f"; done)

* Hold the reference low until its first rising edge at ref_delay
Vref ref_src 0 pulse(0 {vdd} {ref_delay} 20p 20p {1.25n-20p} 2.5n)
Rref ref_src ref 100

* logic inputs: band $band, trim 0, loop closed, select code 0, injection on before the
* first reference edge, so that no select window before it moves VCTRL
$(band_sources "$band")
$(for net in trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold acq_up acq_dn swap sel_code3 sel_code2 sel_code1 sel_code0; do
    echo "V$net ${net}_src 0 dc 0"
    echo "R$net ${net}_src $net 1k"
done)
Vinj inj_src 0 pwl(0 0 $enable 0 {$enable+20p} {vdd})
Rinj inj_src inj_en 1k

* Preset VCTRL and start the ring from a fixed state
.ic v(xtop.vctrl)=$vctrl_start v(xtop.xring.s1)=$vdd v(xtop.xring.s2)=0 v(xtop.xring.s3)=$half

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

# Find the replaced feedback edge of the first select window after 1 ns, with REF held low
settle_deck align.sp behavioural "$vctrl_lock" 1e-12 "
let sel_rise = 0
let sel_fall = 0
let replaced = 0
tran $step 4n 0 $step
meas tran sel_rise when v(xtop.sel)=$half rise=1 from=1n
meas tran sel_fall when v(xtop.sel)=$half fall=1 from=\$&sel_rise
meas tran replaced when v(xtop.xring.s3)=$half rise=1 from=\$&sel_rise
if sel_rise <= 0 or sel_fall <= sel_rise or replaced <= sel_rise or replaced >= sel_fall
  echo \"error: no replaced edge in the first select window\"
  quit 1
end
echo \"sel_rise = \$&sel_rise\"
echo \"sel_fall = \$&sel_fall\"
echo \"replaced_edge = \$&replaced\""
run_deck "$run" align.sp
replaced=$(figure replaced_edge "$run/align.log")
sel_fall=$(figure sel_fall "$run/align.log")
echo "# first select window $(figure sel_rise "$run/align.log") to $sel_fall s, replaced edge at $replaced s"
enable=$(awk -v t="$replaced" 'BEGIN { printf "%.5e", t - 0.7e-9 }')

# Settle from each starting error
first_min=""
held_min=""
for error_ps in $errors_ps; do
    name=settle_$(echo "$error_ps" | tr -- - m)
    error=$(awk -v e="$error_ps" 'BEGIN { printf "%.4e", e * 1e-12 }')
    vctrl_start=$(awk -v v="$vctrl_lock" -v s="$period_slope" -v e="$error" 'BEGIN { printf "%.5f", v + e / 16 / s }')

    # Place the reference's 50% point the error ahead of the replaced edge, as the
    # behavioural detectors see it; the source's 50% point lies 10 ps after its delay.
    guess=$(awk -v t="$replaced" -v e="$error" 'BEGIN { printf "%.5e", t - e - 10e-12 }')
    settle_deck "${name}_place.sp" behavioural "$vctrl_start" "$enable" "
let inj_first = 0
let nat_first = 0
alterparam ref_delay = $guess
reset
tran $step $(awk -v t="$sel_fall" 'BEGIN { printf "%.5e", t + 0.2e-9 }') 0 $step
meas tran inj_first when v(xtop.inj_edge)=$half rise=1 from=$(awk -v t="$replaced" 'BEGIN { printf "%.5e", t - 80e-12 }')
meas tran nat_first when v(xtop.nat_edge)=$half rise=1 from=$(awk -v t="$replaced" 'BEGIN { printf "%.5e", t - 80e-12 }')
if inj_first <= 0 or nat_first <= 0
  echo \"error: no injected edge in the first window\"
  quit 1
end
let first_error = nat_first - inj_first
echo \"placed_error = \$&first_error\""
    run_deck "$run" "${name}_place.sp"
    placed=$(figure placed_error "$run/${name}_place.log")
    ref_start=$(awk -v g="$guess" -v p="$placed" -v e="$error" 'BEGIN { printf "%.5e", g + p - e }')
    run_end=$(awk -v t="$ref_start" -v n="$cycles" 'BEGIN { printf "%.5e", t + (n - 0.7) * 2.5e-9 }')
    echo "# start $error_ps ps: VCTRL $vctrl_start V, placed error $placed s, reference delay $ref_start s"

    # Run the loop around the transistor bias, detectors and pump
    settle_deck "$name.sp" transistor "$vctrl_start" "$enable" "
alterparam ref_delay = $ref_start
reset
tran $step $run_end 0 $step
wrdata $name.txt v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(wide) v(xtop.vctrl)"
    start=$(date +%s)
    run_deck "$run" "$name.sp"
    echo "# settling run from $error_ps ps, $cycles reference cycles, took $(( $(date +%s) - start )) s"

    # Reduce it to the first error and the cycles held
    "$bin/injected_error" --wave "$run/$name.txt" --inj "v(xtop.inj_edge)" --nat "v(xtop.nat_edge)" \
        --window "v(xtop.sel_pd)" --wide "v(wide)" --threshold "$half" --list "$run/$name.errors" \
        --from "$(awk -v t="$ref_start" 'BEGIN { printf "%.5e", t - 0.1e-9 }')" \
        > "$run/$name.fig" || fail "no injected errors from $name"
    "$bin/held_cycles" --errors "$run/$name.errors" --lock-ps "$lock_window_ps" > "$run/$name.held" \
        || fail "no held cycles from $name"
    count=$(figure cycles "$run/$name.fig")
    (( count >= cycles - 1 )) || fail "$name: $count select windows, expected $cycles"
    first=$(figure first_error_ps "$run/$name.fig")
    held=$(figure held_cycles "$run/$name.held")
    first=$(awk -v f="$first" 'BEGIN { printf "%.3f", f < 0 ? -f : f }')
    echo "# $name: first error $(figure first_error_ps "$run/$name.fig") ps, $held cycles held, wide in $(figure wide_cycles "$run/$name.fig")"
    sed 's/^/#   /' "$run/$name.errors"
    first_min=$(awk -v a="$first_min" -v b="$first" 'BEGIN { print (a == "" || b < a) ? b : a }')
    held_min=$(awk -v a="$held_min" -v b="$held" 'BEGIN { print (a == "" || b < a) ? b : a }')
done

echo "settle_band = $band"
echo "first_error_ps = $first_min"
echo "held_cycles = $held_min"
