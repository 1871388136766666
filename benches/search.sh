#!/usr/bin/env bash
# Band search path and select window bench
source benches/common.sh
source benches/ring_table.sh
need_signoff

run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
write_spiceinit "$run"

# Write the ring, divider chain and TSPC divider with every IP output loaded
# chain_deck FILE VCTRL INJ_EN REFERENCE [START]: the reference is a PWL list, the band and code
# are set by the caller's control lines through Vband and Vcode, and START gives the signs of the
# initial offsets of the Miller outputs, the CML clock, I and Q.
chain_deck() {
    local file=$1 vctrl=$2 inj=$3 reference=$4 start=${5:-"+ + + +"}
    local miller clock ipn qpn
    read -r miller clock ipn qpn <<< "$start"
    cat > "$file" <<DECK
Band search path and select windows
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd 0 ring
Xmiller ckp ckn m_p m_n vdd 0 miller_div2 wire={miller_wire}
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd 0 cml2cmos
Xtspc i q ckp sel_gate inj_en count_i sel_code3 sel_code2 sel_code1 sel_code0 sel fb_clk div_state1 div_state0 vdd 0 tspc_div4

* wires between the blocks
Cw_sel sel 0 {0.15f*cscale}
Cw_sel_gate sel_gate 0 {0.15f*cscale}
Cw_ckp ckp 0 {0.15f*cscale}
Cw_ckn ckn 0 {0.15f*cscale}
Cw_m_p m_p 0 {0.15f*miller_wire*cscale}
Cw_m_n m_n 0 {0.15f*miller_wire*cscale}
Cw_ip ip 0 {0.15f*cscale}
Cw_in in 0 {0.15f*cscale}
Cw_qp qp 0 {0.15f*cscale}
Cw_qn qn 0 {0.15f*cscale}
Cw_ref ref 0 {0.15f*cscale}

* loads of the IP's outputs and of the pump's bias port
Cload_i i 0 2f
Cload_ib ib 0 2f
Cload_q q 0 2f
Cload_qb qb 0 2f
Cload_fb fb_clk 0 2f
Cload_ds1 div_state1 0 1f
Cload_ds0 div_state0 0 1f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7

* logic inputs through source resistance
Vctl vctl_src 0 dc $vctrl
Rctl vctl_src vctrl 100
$(band_sources 0)
$(for bit in 3 2 1 0; do
    echo "Vcode$bit code${bit}_src 0 dc 0"
    echo "Rcode$bit code${bit}_src sel_code$bit 1k"
done)
Vinj inj_src 0 dc $inj
Rinj inj_src inj_en 1k
Rcount inj_src count_i 1k
Vref ref_src 0 pwl($reference)
Rref ref_src ref 100

* logic wires, so that the inputs' 1 kohm sources see more than gate capacitance
$(for net in band3 band2 band1 band0 sel_code3 sel_code2 sel_code1 sel_code0 inj_en count_i; do
    echo "Cw_$net $net 0 1f"
done)

* start the supply at its level, because with uic an unlisted node starts at zero and the
* supply's first step would couple into every capacitor to vdd
.ic v(vdd)={vdd}

* start the coupled clock and buffer nodes at their operating points, slightly off
* balance, because they would take about 10 ns to charge from zero and an uneven
* start skews I against Q until then
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd${clock}0.015} v(xcml.ckni)={0.6*vdd$(flip "$clock")0.015}
.ic v(m_p)={0.65*vdd${miller}0.015} v(m_n)={0.65*vdd$(flip "$miller")0.015}
.ic v(ip)={vdd-0.15${ipn}0.01} v(in)={vdd-0.15$(flip "$ipn")0.01} v(qp)={vdd-0.15${qpn}0.01} v(qn)={vdd-0.15$(flip "$qpn")0.01}
.ic v(xbuf.ai)={vdd/2+0.01} v(xbuf.aib)={vdd/2-0.01} v(xbuf.aq)={vdd/2+0.01} v(xbuf.aqb)={vdd/2-0.01}
.ic v(xbuf.bi)={vdd/2} v(xbuf.bib)={vdd/2} v(xbuf.bq)={vdd/2} v(xbuf.bqb)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
DECK
}

# Opposite sign
flip() {
    if [ "$1" = + ]; then echo -; else echo +; fi
}

# Close a deck's control block
close_deck() {
    cat >> "$1" <<DECK
echo deck_complete
.endc
.end
DECK
}

# Set the band and code sources
band_lines() {
    local band=$1 bit level
    for bit in 3 2 1 0; do
        if (( (band >> bit) & 1 )); then level=$vdd; else level=0; fi
        echo "alter Vband$bit dc = $level"
    done
}
code_lines() {
    local code=$1 bit level
    for bit in 3 2 1 0; do
        if (( (code >> bit) & 1 )); then level=$vdd; else level=0; fi
        echo "alter Vcode$bit dc = $level"
    done
}

# Insist that a transient ran to its end
check_transient() {
    if grep -q "Timestep too small\|simulation(s) aborted" "$1"; then
        fail "a transient stopped early (see $1)"
    fi
}

# Longest step in ps by process
# The divider's stack nodes ring under trap steps much longer than its edges, until the
# transient stops, so the cap follows the process's edge speed.
step_cap() {
    case ${SIGNOFF_PROCESS:-tt} in
        ss) echo 14 ;;
        ff) echo 4 ;;
        *) echo 6 ;;
    esac
}

# Expected band frequency in GHz at vmid by process
vmid_estimate() {
    case ${SIGNOFF_PROCESS:-tt} in
        ss) awk -v b="$1" 'BEGIN { printf "%.4f", 2.38 * 1.0727 ^ b }' ;;
        ff) awk -v b="$1" 'BEGIN { printf "%.4f", 5.46 * 1.0517 ^ b }' ;;
        *) awk -v b="$1" 'BEGIN { printf "%.4f", 3.58 * 1.0641 ^ b }' ;;
    esac
}

# Read vmid from the bias block
bias_levels "$run"
vmid=$(figure vmid "$run/bias_levels.txt")

# Count each band at vmid through the prescaler, injection off
# The step gives 28 steps a cycle at 1.05 times the band's expected frequency at vmid. The count
# starts two cycles after the ring, once the counter's start-up edges are over, and the run holds
# 12 more cycles at 0.95 times the frequency, so that two whole states of four ckp cycles are
# counted whatever state the counter starts in.
counts() {
    local deck=$1 bands=$2 band estimate step stop
    chain_deck "$run/$deck" "$vmid" 0 "0 0"
    for band in $bands; do
        estimate=$(vmid_estimate "$band")
        step=$(awk -v f="$estimate" -v cap="$(step_cap)" 'BEGIN { s = 1e3 / (28 * 1.05 * f); if (s > cap) s = cap; printf "%.3gp", s }')
        stop=$(awk -v f="$estimate" 'BEGIN { printf "%.3gn", 0.15 + 14 / (0.95 * f) }')
        awk -v f="$estimate" 'BEGIN { printf "%.4e\n", (0.15 + 2 / (0.95 * f)) * 1e-9 }' > "$run/band$band.from"
        band_lines "$band"
        echo "tran $step $stop 0 $step uic"
        echo "wrdata band$band.txt v(ckp) v(fb_clk) v(div_state1) v(div_state0)"
        echo "destroy all"
    done >> "$run/$deck"
    close_deck "$run/$deck"
    local start=$SECONDS
    run_deck "$run" "$deck"
    check_transient "$run/${deck%.sp}.log"
    echo "# count run of bands $bands took $((SECONDS - start)) s"
}
counts counts_low.sp "$(seq -s ' ' 0 7)"
counts counts_high.sp "$(seq -s ' ' 8 15)"

# Check that fb_clk and both state bits change every four ckp cycles
count_band() {
    local band=$1 pair=$2 name=$3
    "$bin/division" --wave "$run/band$band.txt" --fast "v(ckp)" --slow "$pair" --edges both --ratio 4 \
        --min-periods 2 --threshold "$half" --from "$(cat "$run/band$band.from")" > "$run/band$band.$name" \
        2> "$run/band$band.$name.err"
}
miscounts=0
echo "band vctrl_v freq_ghz" > "$run/vmid.txt"
for band in $(seq 0 15); do
    : > "$run/band$band.state.err"
    if count_band "$band" "v(fb_clk),v(div_state0)" clock && count_band "$band" "v(div_state1),v(div_state0)" state; then
        miscount=$(( $(figure miscount "$run/band$band.clock") + $(figure miscount "$run/band$band.state") ))
        ring_ghz=$(figure fast_ghz "$run/band$band.clock")
        counted="$(figure ratio_min "$run/band$band.clock") to $(figure ratio_max "$run/band$band.clock")"
        echo "$band $vmid $ring_ghz" >> "$run/vmid.txt"
    else
        miscount=1
        ring_ghz=none
        counted="no count ($(cat "$run/band$band.clock.err" "$run/band$band.state.err" | tr '\n' ' '))"
    fi
    echo "# band $band: ring $ring_ghz GHz at vmid, $counted ckp cycles a divider state"
    [ "$miscount" = 0 ] || miscounts=$((miscounts + 1))
done
echo "band_miscounts = $miscounts"

# Time the reference through the injection stage in a band, with the reference selected
# The delay depends on the band, because the band capacitors load the mux output.
# The release latch is held clear, so the stage stays on the reference after its edge. The mux
# output starts high, as the ring leaves it before a window, because the idle reference branch
# is too weak to raise it within the run.
reference_delay_at() {
    local band=$1 vctrl=$2 tag=$3
    cat > "$run/receiver_$tag.sp" <<DECK
Reference path delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=trap
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl b3 b2 b1 b0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd 0 ring
Vref ref_src 0 pulse(0 {vdd} 100p 20p 20p 400p 1n)
Rref ref_src ref 100
Cw_ref ref 0 {0.15f*cscale}
Cload_gate sel_gate 0 1f
Cload_ckp ckp 0 2f
Cload_ckn ckn 0 2f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Vsel sel_src 0 {vdd}
Rsel sel_src sel 1k
Vclear xring.done_bar 0 dc {vdd}
.ic v(xring.inject)={vdd}
Vctrl vctrl 0 $vctrl
$(band_sources "$band" | sed 's/band\([0-3]\)/b\1/g')
$(reference_delay_control)
.end
DECK
    run_deck "$run" "receiver_$tag.sp"
    figure reference_to_inject "$run/receiver_$tag.log"
}

# Measure the select windows at the band that serves each end of the range
least=""
for target_ghz in 5.6 6.8; do
    tag=f${target_ghz/./p}

    # Take the band nearest the target at vmid and the voltage that gives the target in it
    band=$(awk -v f="$target_ghz" 'NR > 1 { d = $3 - f; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $1 } }
                                   END { print band }' "$run/vmid.txt")
    [ -n "$band" ] || fail "no band counted at vmid"
    ring_table "$run/$tag/coarse" "$run/$tag/coarse.txt" "$band" "vmid-0.05 vmid+0.05"
    coarse=$("$bin/tuning_fit" --table "$run/$tag/coarse.txt" --band "$band" --freq-ghz "$target_ghz") \
        || fail "no fit of band $band at $target_ghz GHz"
    ring_table "$run/$tag/fine" "$run/$tag/fine.txt" "$band" "${coarse% *}-0.01 ${coarse% *}+0.01"
    fit=$("$bin/tuning_fit" --table "$run/$tag/fine.txt" --band "$band" --freq-ghz "$target_ghz") \
        || fail "no fine fit of band $band at $target_ghz GHz"
    vctrl=${fit% *}
    echo "# $target_ghz GHz: band $band at VCTRL $vctrl V, dT/dV $(awk -v s="${fit#* }" 'BEGIN { printf "%.1f", s * 1e12 }') ps/V"
    reference_delay=$(reference_delay_at "$band" "$vctrl" "$tag") || fail "no reference delay in band $band"
    echo "# $target_ghz GHz: reference to injected edge $reference_delay s"

    # Run to the first window after 1.8 ns with the reference low, then place the reference
    # The run pauses as the window latch takes the window. The replaced edge is then the next
    # rise of the feedback, one measured period after its last, and the reference is placed so
    # that its injected edge falls where the natural one would, for this window and the next,
    # 16 measured periods later. The Miller and CML dividers can start in a wrong division mode
    # at ss_hot and stay in it for several ns, so the run is repeated from other initial offsets
    # until the chain divides by four over the three I periods before the window.
    # The reference deck holds the stage open long before REF, and at ss_hot its delay read about
    # 13 ps longer than in a window, where the stage opens just before REF, so the first window's
    # injected edge came 15 to 16 ps early (attempt 24 of the injection stage record). A second run
    # from the start that worked moves REF by the first window's miss.
    step=$(awk -v f="$target_ghz" 'BEGIN { printf "%.3gp", 1e3 / (50 * f) }')
    limit=$(awk -v f="$target_ghz" 'BEGIN { printf "%.4e", (1.9 + 17 / f) * 1e-9 }')
    total=$(awk -v f="$target_ghz" 'BEGIN { printf "%.4gn", 1.9 + 49 / f + 0.5 }')
    starts=("+ + + -" "+ + + +" "+ + - +" "- + + +")
    for pass in 1 2; do
        placed=""
        for start in "${starts[@]}"; do
            deck=windows_$tag.sp
            chain_deck "$run/$deck" "$vctrl" "$vdd" "0 0" "$start"
            { band_lines "$band"; code_lines 0; cat <<CONTROL
stop when time > 1.8n when v(xtspc.win_held) < $half
tran $step $total 0 $step uic
delete all
stop when v(xtspc.win_held) > $half
resume
let now = time[length(time) - 1]
if now < $limit
  let guess = 1 / ($target_ghz * 1e9)
  let back = now - 4.6 * guess
  meas tran t1 when v(xring.feedback)=$half rise=1 td=\$&back
  meas tran t4 when v(xring.feedback)=$half rise=4 td=\$&back
  let period = (t4 - t1) / 3
  meas tran natural when v(xring.inject)=$half fall=1 td=\$&t1
  let natural = natural - t1
  let back = now - period
  meas tran last when v(xring.feedback)=$half rise=1 td=\$&back
  let replaced = last + period
  let first = replaced + natural - $reference_delay
  let ref_period = 16 * period
  let p1 = first - 10p
  let p2 = first + 10p
  let p3 = first + ref_period / 2 - 10p
  let p4 = first + ref_period / 2 + 10p
  let p5 = first + ref_period - 10p
  let p6 = first + ref_period + 10p
  let p7 = first + 1.5 * ref_period - 10p
  let p8 = first + 1.5 * ref_period + 10p
  alter @vref[pwl] = [ 0 0 \$&p1 0 \$&p2 $vdd \$&p3 $vdd \$&p4 0 \$&p5 0 \$&p6 $vdd \$&p7 $vdd \$&p8 0 ]
  delete all
  let finish = first + ref_period + 0.35n
  stop when time > \$&finish
  resume
  echo "ring_period = \$&period"
  echo "feedback_to_inject = \$&natural"
  echo "predicted_edge = \$&replaced"
  echo "reference_first = \$&first"
  wrdata windows_$tag.txt v(xring.feedback) v(sel) v(xring.sel_ref) v(xring.sel_fb) v(sel_pd) v(inj_edge) v(nat_edge) v(ckp) v(i) v(xring.win)
else
  echo "no_window"
end
CONTROL
            } >> "$run/$deck"
            close_deck "$run/$deck"
            begin=$SECONDS
            run_deck "$run" "$deck"
            check_transient "$run/${deck%.sp}.log"
            echo "# window run at $target_ghz GHz from offsets $start took $((SECONDS - begin)) s"
            grep -q "^no_window" "$run/${deck%.sp}.log" && continue
            first=$(figure reference_first "$run/${deck%.sp}.log")

            # Check that the chain divided up to the window, and that the window came where it was expected
            "$bin/division" --wave "$run/windows_$tag.txt" --fast "v(ckp)" --slow "v(i)" --ratio 4 --min-periods 2 \
                --threshold "$half" --from "$(awk -v t="$first" -v f="$target_ghz" 'BEGIN { printf "%.5e", t - 13 / f * 1e-9 }')" \
                --to "$first" > "$run/windows_$tag.chain" || continue
            [ "$(figure miscount "$run/windows_$tag.chain")" = 0 ] || continue
            "$bin/window_edge" --wave "$run/windows_$tag.txt" --sel "v(sel)" --feedback "v(xring.feedback)" --threshold "$half" \
                --from "$(awk -v t="$(figure predicted_edge "$run/${deck%.sp}.log")" -v f="$target_ghz" 'BEGIN { printf "%.5e", t - 0.9 / f * 1e-9 }')" \
                > "$run/windows_$tag.edge"
            awk -v a="$(figure replaced_edge_ns "$run/windows_$tag.edge")" -v b="$(figure predicted_edge "$run/${deck%.sp}.log")" \
                'BEGIN { d = a * 1e-9 - b; exit !(d < 2e-12 && d > -2e-12) }' \
                || fail "the window at $target_ghz GHz is not at the predicted edge (see $run/windows_$tag.edge)"
            placed=$start
            break
        done
        [ -n "$placed" ] || fail "the divider chain did not divide by four before a window at $target_ghz GHz from any start"
        echo "# $target_ghz GHz: ring period $(figure ring_period "$run/${deck%.sp}.log") s in the chain, reference from $first s"
        [ "$pass" = 1 ] || break
        "$bin/injected_error" --wave "$run/windows_$tag.txt" --inj "v(inj_edge)" --nat "v(nat_edge)" --window "v(sel_pd)" \
            --threshold "$half" --from "$(awk -v t="$first" 'BEGIN { printf "%.6e", t - 0.1e-9 }')" > "$run/windows_$tag.miss" \
            || fail "no injected error in the $target_ghz GHz window run"
        miss=$(figure first_error_ps "$run/windows_$tag.miss")
        reference_delay=$(awk -v r="$reference_delay" -v m="$miss" 'BEGIN { printf "%.6e", r - m * 1e-12 }')
        echo "# $target_ghz GHz: the first window's injected edge came $miss ps early, so REF moves by it"
        starts=("$placed")
    done

    # Check that the chain kept dividing through both windows, then reduce them
    # The stage's window closes the stage, whose selects fall at the self-timed release.
    "$bin/division" --wave "$run/windows_$tag.txt" --fast "v(ckp)" --slow "v(i)" --ratio 4 --threshold "$half" \
        --from "$first" > "$run/windows_$tag.through"
    [ "$(figure miscount "$run/windows_$tag.through")" = 0 ] || fail "the divider chain miscounted in the $target_ghz GHz window run"
    "$bin/sel_margin" --wave "$run/windows_$tag.txt" --sel-ref "v(xring.sel_ref)" --sel-fb "v(xring.sel_fb)" \
        --window "v(xring.win)" \
        --sel "v(sel)" --sel-pd "v(sel_pd)" --feedback "v(xring.feedback)" --inj-edge "v(inj_edge)" \
        --nat-edge "v(nat_edge)" --threshold "$half" --from "$(awk -v t="$first" 'BEGIN { printf "%.6e", t - 0.1e-9 }')" \
        > "$run/windows_$tag.fig"
    sed "s/^/# $target_ghz GHz: /" "$run/windows_$tag.fig"
    margin=$(figure sel_margin_ps "$run/windows_$tag.fig")
    least=$(awk -v a="$margin" -v b="$least" 'BEGIN { if (b == "" || a < b) print a; else print b }')
done
echo "sel_margin_ps = $least"
