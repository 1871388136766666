# Settling run with a fitted behavioural ring
# Sourced after common.sh. settle_run FOLDER BAND VCTRL_LOCK PERIOD_SLOPE TABLE fits
# the behavioural ring to the band's tuning at this corner and settles the loop
# around the transistor bias, PFD, arbiter and charge pump.

settle_run() {
    local folder=$1 band=$2 vctrl_lock=$3 period_slope=$4 table=$5
    local vdd=$SIGNOFF_VDD half target_error=20e-12 cycles=40 lock_window_ps=8 step=2p
    half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
    mkdir -p "$folder"
    write_spiceinit "$folder"

    # Check the arguments
    [[ $band =~ ^[0-9]+$ ]] && (( band <= 15 )) || fail "settle_run: band '$band' is not 0 to 15"
    awk -v v="$vctrl_lock" -v s="$period_slope" 'BEGIN { exit !(v + 0 > 0 && v + 0 < 1 && s + 0 < 0) }' \
        || fail "settle_run: VCTRL $vctrl_lock V or slope $period_slope s/V out of range"
    [ -f "$table" ] || fail "settle_run: no tuning table $table"

    # Compare the linear period law with the band's measured rows near lock
    local law
    law=$(awk -v b="$band" -v v0="$vctrl_lock" -v s="$period_slope" '
        NR > 1 && $1 == b && ($2 - v0) <= 0.05 && (v0 - $2) <= 0.05 {
            if (!($3 > 0)) { bad = 1; exit }
            d = 1000 / $3 - (156.25 + s * 1e12 * ($2 - v0)); if (d < 0) d = -d
            if (d > worst) worst = d; n++ }
        END { if (bad || n == 0) exit 1; printf "%d %.3f", n, worst }' "$table") \
        || fail "settle_run: band $band has no usable row within 50 mV of $vctrl_lock V in $table"
    echo "# ring law against ${law% *} measured rows of band $band: worst ${law#* } ps"
    (( $(awk -v w="${law#* }" 'BEGIN { print (w <= 2) }') )) \
        || fail "settle_run: the linear ring law misses the measured band by ${law#* } ps"

    # Tighten the truncation error control for the 2 ps step. At the default the
    # behavioural ring's edges lock to the time points and its period moves by
    # whole steps.
    local options=".option method=trap trtol=0.3"

    # Fit the behavioural ring's speed to 156.25 ps at the lock voltage
    cat > "$folder/ring_fit.sp" <<DECK
Behavioural ring fit
.include $SIGNOFF_HEADER
.include $root/model/behavioural/behavioural_blocks.sp
.param ring_trim=1
$options

Vdd vdd 0 {vdd}
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd vdd 0
+ ring_model vctrl_lock=$vctrl_lock period_slope=$period_slope fit_band=$band speed_trim={ring_trim}
Cload_ckp ckp 0 1f
Cload_ckn ckn 0 1f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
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
    run_deck "$folder" ring_fit.sp
    local ring_trim fit
    ring_trim=$(figure ring_trim "$folder/ring_fit.log")
    fit=$(awk 'BEGIN { n = 0 } /^model_row/ { v[n] = $2; t[n] = $3; n++ }
        END { if (n != 3) exit 1; printf "%.3f %.2f", t[1] * 1e12, (t[2] - t[0]) / (v[2] - v[0]) * 1e12 }' \
        "$folder/ring_fit.log") || fail "settle_run: the ring fit gave no three rows (see $folder/ring_fit.log)"
    echo "# behavioural ring: trim $ring_trim, ${fit% *} ps at $vctrl_lock V, ${fit#* } ps/V"
    awk -v t="${fit% *}" -v s="${fit#* }" -v want="$period_slope" \
        'BEGIN { w = want * 1e12; d = (s - w) / w; exit !(t > 156.0 && t < 156.5 && d < 0.03 && d > -0.03) }' \
        || fail "settle_run: the trimmed ring misses 156.25 ps or $period_slope s/V"

    # Preset VCTRL so that the ring runs slow by the first error over 16 periods
    local vctrl_start
    vctrl_start=$(awk -v v="$vctrl_lock" -v s="$period_slope" -v e="$target_error" 'BEGIN { printf "%.5f", v + e / 16 / s }')
    echo "# settling run: band $band, lock at $vctrl_lock V, start at $vctrl_start V"

    # Write the settling deck
    cat > "$folder/settle.sp" <<DECK
Seiquad settling loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/model/behavioural/behavioural_blocks.sp
.param ring_trim=$ring_trim ref_delay=1n
$options

* Connect the fitted stand-ins and the transistor bias, detectors and pump as the
* top level does.
.subckt settle_top ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold inj_en swap i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd vss
+ cw=0.15f ring_trim=1

* bias
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd vss bias cw={cw}

* ring, injection stage, replica and windows
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd
+ vdd vss ring_model cw={cw} vctrl_lock=$vctrl_lock period_slope=$period_slope fit_band=$band
+ speed_trim={ring_trim}

* divider chain
Xmiller ckp ckn m_p m_n vdd vss miller_div2_model cw={cw}
Xcml m_p m_n ip in qp qn ibias_cml vdd vss cml_div2_model cw={cw}
Xbuf ip in qp qn i ib q qb vdd vss cml2cmos_model cw={cw}

* Open the select window about 58 ps before the replaced edge rather than in
* the middle, because the transistor PFD takes no edge on a in the first 25 ps
* or so after sel_pd rises, and the run starts with a 20 ps lead.
Xtspc i q ckp inj_en sel fb_clk div_state1 div_state0 vdd vss tspc_div4_model cw={cw} sel_delay=10e-12

* detectors
Xpfd inj_edge nat_edge sel_pd up upb dn dnb wide vdd vss pfd cw={cw}
Xarb inj_edge nat_edge sel_pd swap early vdd vss arbiter cw={cw}

* pump and loop capacitor
Xcp up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 hold vmid vref_hi vref_lo
+ ibias_cp vctrl vhi vlo vdd vss charge_pump cw={cw}

* wires between blocks
$(for net in ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo sel vctrl ckp ckn inj_edge nat_edge sel_pd \
              m_p m_n ip in qp qn up upb dn dnb; do
    echo "Cw_$net $net vss {cw*cscale}"
done)
.ends settle_top

Vdd vdd 0 {vdd}
Xtop ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold inj_en swap i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd 0
+ settle_top ring_trim={ring_trim}

* outputs loaded as in the PHY and the logic
Cload_i i 0 2f
Cload_ib ib 0 2f
Cload_q q 0 2f
Cload_qb qb 0 2f
Cload_fb fb_clk 0 2f
Cload_ds1 div_state1 0 1f
Cload_ds0 div_state0 0 1f
Cload_early early 0 1f
Cload_wide wide 0 1f
Cload_vhi vhi 0 1f
Cload_vlo vlo 0 1f

* Hold the reference low until its first rising edge at ref_delay
Vref ref_src 0 pulse(0 {vdd} {ref_delay} 20p 20p {1.25n-20p} 2.5n)
Rref ref_src ref 100

* logic inputs: band $band, trim 0, loop closed, injection on
$(band_sources "$band")
$(for bit in 6 5 4 3 2 1 0; do
    echo "Vtrim$bit trim${bit}_src 0 dc 0"
    echo "Rtrim$bit trim${bit}_src trim$bit 1k"
done)
Vhold hold_src 0 dc 0
Rhold hold_src hold 1k
Vinj inj_src 0 dc {vdd}
Rinj inj_src inj_en 1k
Vswap swap_src 0 dc 0
Rswap swap_src swap 1k

* Preset VCTRL and start the ring from a fixed state
.ic v(xtop.vctrl)=$vctrl_start v(xtop.xring.s1)=$vdd v(xtop.xring.s2)=0 v(xtop.xring.s3)=$half

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let window_open = 0
let sel_rise = 0
let sel_fall = 0
let replaced = 0
let inj_first = 0
let nat_first = 0

* Find the replaced feedback edge of the first select window, with REF held low
echo "step 1: free run to the first select window"
alterparam ref_delay = 10n
reset
tran $step 4n 0 $step
meas tran sel_rise when v(xtop.sel)=$half rise=1
meas tran sel_fall when v(xtop.sel)=$half fall=1
meas tran window_open when v(xtop.sel_pd)=$half rise=1
meas tran replaced when v(xtop.xring.s3)=$half rise=1 from=\$&sel_rise
if sel_rise <= 0 or sel_fall <= sel_rise or window_open <= 0 or replaced <= sel_rise or replaced >= sel_fall
  echo "error: no replaced edge in the first select window"
  quit 1
end
echo "first select window \$&sel_rise to \$&sel_fall, replaced edge at \$&replaced"

* Place the reference's 50% point the first error ahead of the replaced edge
* and measure the injected error that results. The source's 50% point lies
* 10 ps after its delay.
let delay_guess = replaced - $target_error - 10p
set delay_guess = "\$&delay_guess"
set window_open = "\$&window_open"
echo "step 2: reference delay \$delay_guess"
alterparam ref_delay = \$delay_guess
reset
let stop_short = sel_fall + 0.2n
tran $step \$&stop_short 0 $step
meas tran inj_first when v(xtop.inj_edge)=$half rise=1 from=\$window_open
meas tran nat_first when v(xtop.nat_edge)=$half rise=1 from=\$window_open
if inj_first <= 0 or nat_first <= 0
  echo "error: no injected edge in the first window"
  quit 1
end
let first_error = nat_first - inj_first
echo "first injected error \$&first_error s"

* Move the reference by the remaining offset, which the ring before the first
* injection does not see, and run the loop
let ref_start = \$delay_guess + first_error - $target_error
set ref_start = "\$&ref_start"
let run_end = ref_start + ($cycles - 0.7) * 2.5n
set run_end = "\$&run_end"
echo "step 3: reference delay \$ref_start, run to \$run_end"
alterparam ref_delay = \$ref_start
reset
tran $step \$run_end 0 $step
rusage time
wrdata settle.txt v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(xtop.vctrl) v(xtop.up) v(xtop.dn)
echo deck_complete
.endc
.end
DECK

    # Run the loop
    local start
    start=$(date +%s)
    run_deck "$folder" settle.sp
    echo "# settling run of $cycles reference cycles took $(( $(date +%s) - start )) s"

    # Reduce the waveforms to the settling figures
    "$bin/injected_error" --wave "$folder/settle.txt" --inj "v(xtop.inj_edge)" --nat "v(xtop.nat_edge)" \
        --window "v(xtop.sel_pd)" --threshold "$half" --list "$folder/errors.txt" > "$folder/errors.fig" \
        || fail "settle_run: no injected errors (see $folder/settle.txt)"
    "$bin/settling" --errors "$folder/errors.txt" --lock-ps "$lock_window_ps" --fit-below-ps 2 \
        > "$folder/settling.fig" || fail "settle_run: no settling figures from $folder/errors.txt"
    "$bin/held_cycles" --errors "$folder/errors.txt" --lock-ps "$lock_window_ps" > "$folder/held.fig" \
        || fail "settle_run: no held cycles from $folder/errors.txt"
    local count held settled first last gain
    count=$(figure cycles "$folder/errors.fig")
    (( count >= cycles )) || fail "settle_run: $count select windows, expected $cycles"
    grep -q "^settle_cycles = " "$folder/settling.fig" \
        || fail "settle_run: the loop did not settle within $lock_window_ps ps (see $folder/errors.txt)"
    settled=$(figure settle_cycles "$folder/settling.fig")
    first=$(figure first_error_ps "$folder/settling.fig")
    last=$(figure last_error_ps "$folder/settling.fig")
    gain=$(figure gain "$folder/settling.fig")
    held=$(figure held_cycles "$folder/held.fig")
    echo "settle_cycles = $settled"
    echo "settle_first_error_ps = $first"
    echo "settle_last_error_ps = $last"
    echo "settle_gain = $gain"
    echo "settle_held_cycles = $held"
}
