#!/usr/bin/env bash
# Transistor loop bench
source benches/common.sh
source benches/ring_table.sh
need_signoff

run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
ref_period=2.5e-9
target_ghz=6.4
cycles=12
first_error=5e-12
lock_window_ps=8
feedback_net=xtop.xring.feedback
inject_net=xtop.xring.inject
received_net=xring.ref_in

# Find the band nearest 6.4 GHz at vmid, starting from the middle band
ring_table "$run/band8" "$run/band8.txt" 8 vmid
guess=$(awk -v f="$target_ghz" 'NR == 2 { b = 8 + log(f / $3) / log(1.062); b = int(b + (b < 0 ? -0.5 : 0.5));
                                         if (b < 0) b = 0; if (b > 15) b = 15; print b }' "$run/band8.txt")
neighbours=$(awk -v g="$guess" 'BEGIN { for (b = g - 1; b <= g + 1; b++) if (b >= 0 && b <= 15 && b != 8) printf "%d ", b }')
ring_table "$run/bands" "$run/bands.txt" "$neighbours" vmid
band=$(cat "$run/band8.txt" <(tail -n +2 "$run/bands.txt") | awk -v f="$target_ghz" \
    'NR > 1 { d = $3 - f; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $1 } } END { print band }')
[ -n "$band" ] || fail "no band measured"
echo "# band nearest $target_ghz GHz at vmid: $band"

# Fit the band's period against VCTRL near the target
ring_table "$run/tuning" "$run/tuning.txt" "$band" "vmid-0.06 vmid-0.03 vmid vmid+0.03"
read -r vctrl_lock period_slope < <("$bin/tuning_fit" --table "$run/tuning.txt" --band "$band" --freq-ghz "$target_ghz") \
    || fail "no fit of band $band"
vctrl_start=$(awk -v v="$vctrl_lock" -v s="$period_slope" -v e="$first_error" 'BEGIN { printf "%.5f", v + e / 16 / s }')
echo "# band $band: $target_ghz GHz at VCTRL $vctrl_lock V, dT/dV $period_slope s/V, start at $vctrl_start V"

# Time the reference receiver
write_spiceinit "$run"
cat > "$run/receiver.sp" <<DECK
Reference receiver delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl b3 b2 b1 b0 ibias_ring ckp ckn inj_edge nat_edge sel_pd vdd 0 ring
Vref ref_src 0 pulse(0 {vdd} 100p 20p 20p 400p 1n)
Rref ref_src ref 100
Vsel sel 0 0
Vctrl vctrl 0 $vctrl_start
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
.control
tran 1p 300p
let delay = -1
meas tran delay trig v(ref) val=$half rise=1 targ v($received_net) val=$half rise=1
if delay > 0
  echo "receiver_delay = \$&delay"
end
echo deck_complete
.endc
.end
DECK
run_deck "$run" receiver.sp
receiver=$(figure receiver_delay "$run/receiver.log")

# Start the pump at its operating point for the start voltage
# Its replica amplifier slews a 3 pF compensation capacitor with a few microamperes, so
# from zero it would take far longer than the run to reach its working point.
cat > "$run/pump_op.sp" <<DECK
Charge pump operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1
Xcp up upb dn dnb 0 0 0 0 0 0 0 0 vmid vref_hi vref_lo ibias_cp vctrl vhi vlo vdd 0 charge_pump
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vctrl vctrl 0 $vctrl_start
.control
op
echo "pump_ic .ic v(xtop.xcp.dump)=\$&v(xcp.dump) v(xtop.xcp.pbias)=\$&v(xcp.pbias) v(xtop.xcp.pcomp)=\$&v(xcp.pcomp)"
echo "pump_ic .ic v(xtop.xcp.sp)=\$&v(xcp.sp) v(xtop.xcp.sn)=\$&v(xcp.sn) v(xtop.xcp.pdac)=\$&v(xcp.pdac) v(xtop.xcp.ndac)=\$&v(xcp.ndac)"
echo deck_complete
.endc
.end
DECK
run_deck "$run" pump_op.sp
pump_ic=$(sed -n 's/^pump_ic //p' "$run/pump_op.log")
[ "$(echo "$pump_ic" | grep -c '^\.ic ')" = 2 ] || fail "no pump operating point in $run/pump_op.log"

# Write the loop deck around a reference waveform
loop_deck() {
    local deck=$1 stop=$2 reference=$3 outputs=$4
    cat > "$run/$deck" <<DECK
Seiquad transistor loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/blocks/mdll_top.sp
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}
Xtop ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ hold inj_en swap i ib q qb fb_clk div_state1 div_state0 early wide vhi vlo vdd 0
+ mdll_top miller_wire={miller_wire}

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

* reference through its source impedance
Vref ref_src 0 pwl($reference)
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

* start the supply at its level, because with uic an unlisted node starts at zero and the
* supply's first step would couple into every capacitor to vdd
.ic v(vdd)={vdd} v(xtop.vctrl)=$vctrl_start
$pump_ic

* start the coupled clock and buffer nodes at their operating points, slightly off
* balance, because they would take about 10 ns to charge from zero and an uneven
* start skews I against Q until then
.ic v(xtop.xcml.ckbias)={0.6*vdd} v(xtop.xcml.ckpi)={0.6*vdd+0.015} v(xtop.xcml.ckni)={0.6*vdd-0.015}
.ic v(xtop.m_p)={0.65*vdd+0.015} v(xtop.m_n)={0.65*vdd-0.015} v(xtop.ip)={vdd-0.14} v(xtop.in)={vdd-0.16}
.ic v(xtop.qp)={vdd-0.14} v(xtop.qn)={vdd-0.16}
.ic v(xtop.xbuf.ai)={vdd/2+0.01} v(xtop.xbuf.aib)={vdd/2-0.01} v(xtop.xbuf.aq)={vdd/2+0.01} v(xtop.xbuf.aqb)={vdd/2-0.01}
.ic v(xtop.xbuf.bi)={vdd/2} v(xtop.xbuf.bib)={vdd/2} v(xtop.xbuf.bq)={vdd/2} v(xtop.xbuf.bqb)={vdd/2}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p $stop uic
wrdata $outputs
echo deck_complete
.endc
.end
DECK
}

# Find the replaced edge of the first select window, with REF held low
loop_deck align.sp 4n "0 0 4n 0" "align.txt v(xtop.sel) v($feedback_net) v(xtop.vctrl)"
run_deck "$run" align.sp
"$bin/window_edge" --wave "$run/align.txt" --sel "v(xtop.sel)" --feedback "v($feedback_net)" \
    --threshold "$half" --from 0.5e-9 > "$run/align.fig"
replaced=$(figure replaced_edge_ns "$run/align.fig")

# Place the reference so that its first edge leads the replaced edge by the first error
first_edge=$(awk -v t="$replaced" -v d="$receiver" -v e="$first_error" 'BEGIN { printf "%.5e", t * 1e-9 - d - e }')
reference=$(awk -v t0="$first_edge" -v p="$ref_period" -v n="$cycles" -v v="$vdd" \
    'BEGIN { printf "0 0"; for (k = 0; k <= n; k++) { t = t0 + k * p;
             printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t - 10e-12, t + 10e-12, v, t + p / 2 - 10e-12, v, t + p / 2 + 10e-12 } }')
stop=$(awk -v t0="$first_edge" -v p="$ref_period" -v n="$cycles" 'BEGIN { printf "%.5e", t0 + (n + 0.3) * p }')
echo "# replaced edge at $replaced ns, receiver $receiver s, first reference edge at $first_edge s, run to $stop s"

# Run the closed loop on transistors, started in lock
start=$(date +%s)
loop_deck loop.sp "$stop" "$reference" \
    "loop.txt v(xtop.inj_edge) v(xtop.nat_edge) v(xtop.sel_pd) v(ref) v(xtop.ckp) v(xtop.vctrl) v(xtop.up) v(xtop.dn) i(Vdd) v(xtop.sel) v($feedback_net) v($inject_net)"
run_deck "$run" loop.sp
echo "# transistor loop run of $cycles reference cycles took $(( $(date +%s) - start )) s"

# Reduce the waveforms to the loop figures
"$bin/injected_error" --wave "$run/loop.txt" --inj "v(xtop.inj_edge)" --nat "v(xtop.nat_edge)" \
    --window "v(xtop.sel_pd)" --threshold "$half" --from "$first_edge" --list "$run/errors.txt"
"$bin/held_cycles" --errors "$run/errors.txt" --lock-ps "$lock_window_ps"
"$bin/period_spread" --wave "$run/loop.txt" --clock "v(xtop.ckp)" --ref "v(ref)" --threshold "$half" \
    --last 10 > "$run/spread.fig"
cat "$run/spread.fig"
spread=$(figure period_error_pp_ps "$run/spread.fig")
echo "period_error_untrimmed_pp_ps = $spread"
"$bin/sel_margin" --wave "$run/loop.txt" --sel "v(xtop.sel)" --sel-pd "v(xtop.sel_pd)" \
    --feedback "v($feedback_net)" --mux-out "v($inject_net)" --threshold "$half" --from "$first_edge" \
    | sed 's/^sel/loop_sel/'
settled=$(awk -v t0="$first_edge" -v p="$ref_period" -v n="$cycles" 'BEGIN { printf "%.6e %.6e", t0 + (n - 10) * p, t0 + n * p }')
"$bin/power" --wave "$run/loop.txt" --current "i(Vdd)" --vdd "$vdd" --from "${settled% *}" --to "${settled#* }"
echo "loop_band = $band"
echo "vctrl_lock_v = $vctrl_lock"
echo "vctrl_start_v = $vctrl_start"
echo "period_slope_ps_per_v = $(awk -v s="$period_slope" 'BEGIN { printf "%.2f", s * 1e12 }')"
