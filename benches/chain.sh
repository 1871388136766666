#!/usr/bin/env bash
# Divider chain range bench
source benches/common.sh
source benches/ring_drive.sh
need_signoff

run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
wire=${SIGNOFF_MILLER_WIRE:-1}
centre_ghz=6.2
high_ghz=${CHAIN_HIGH_GHZ:-7.8}
low_ghz=${CHAIN_LOW_GHZ:-5.2}
rate=${CHAIN_RATE:-0.06}
write_spiceinit "$run"
ring_clock_copy "$run/ring_clock_copy.sp"
chain_netlist "$run/chain.sp"
echo "Miller wire loads x$wire at $SIGNOFF_CORNER; sweep from $high_ghz down to $low_ghz GHz, $rate a divide-by-16 period"

# Write ring-like edges that sweep the frequency down, and the stop time on stderr
# The frequency holds for 12 periods while the dividers start, then falls by a sixteenth of the
# rate each period, slowly against the Miller's RC delay of a few periods, and holds for 17
# periods at the end so that the last divide-by-16 count completes.
# inject is drawn like the ring's mux output, which the clock tap's threshold reads. Its low
# level is held near 0.23 vdd by the starved foot, and its ramps take 0.36 and 0.38 of the
# period, which gives 20 to 80% of the swing in 0.19 to 0.24 of the period and 55 to 58% above
# mid-rail, as the free-running ring shows from 5.5 to 6.8 GHz at every corner (chain_select.sp).
sweep_edges() {
    awk -v f0="$high_ghz" -v f1="$low_ghz" -v rate="$rate" -v invert="$1" -v vdd="$vdd" -v edge="$ring_edge_s" '
        BEGIN {
            low = invert ? vdd : 0.23 * vdd
            high = invert ? 0 : 0.96 * vdd
            f = f0 * 1e9
            t = 40e-12
            printf "0 %g", low
            while (held < 17) {
                period = 1 / f
                if (invert) {
                    printf " %.6e %g %.6e %g", t, low, t + edge, high
                    printf " %.6e %g %.6e %g\n+", t + period / 2, high, t + period / 2 + edge, low
                } else {
                    printf " %.6e %g %.6e %g", t, low, t + 0.36 * period, high
                    printf " %.6e %g %.6e %g\n+", t + 0.46 * period, high, t + 0.84 * period, low
                }
                t += period
                if (++count <= 12)
                    continue
                if (f > f1 * 1e9)
                    f *= 1 - rate / 16
                else
                    held++
            }
            printf "\n"
            printf "%.6e\n", t > "/dev/stderr"
        }'
}
stop=$(sweep_edges 0 2>&1 > /dev/null)

# Run the sweep through the chain
{
    echo "Divider chain sweep"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include chain.sp"
    echo "Vinject inject 0 pwl($(sweep_edges 0 2> /dev/null))"
    echo "Vfeedback feedback 0 pwl($(sweep_edges 1 2> /dev/null))"
    cat <<DECK
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p $stop 0 5p uic
let miller = v(m_p) - v(m_n)
let cml = v(ip) - v(in)
wrdata sweep.txt v(ckp) miller cml v(i) v(q) v(fb_clk)
echo deck_complete
.endc
.end
DECK
} > "$run/sweep.sp"
start=$(cpu_seconds)
run_transient "$run" sweep.sp sweep.txt "$stop"

# Count every stage against the ring-like clock
# The count starts at 2 ns, once the CML-to-CMOS buffers have settled at ss_hot, and the range
# is what counts right on both sides of the centre frequency without a break.
"$bin/division_sweep" --wave "$run/sweep.txt" --fast "v(ckp)" --fast-threshold "$half" \
    --stages "miller:2:0,cml:4:0,v(i):4:$half,v(q):4:$half,v(fb_clk):16:$half" \
    --from 2e-9 --centre "$centre_ghz" > "$run/sweep.fig" 2> "$run/sweep.err" \
    || fail "division_sweep failed: $(cat "$run/sweep.err")"
cat "$run/sweep.fig"

# Report the range, marking an end of the sweep reached without a miscount
low=$(figure lowest_ghz "$run/sweep.fig")
high=$(figure highest_ghz "$run/sweep.fig")
if [ "$(figure miscount_below "$run/sweep.fig")" -eq 0 ]; then
    echo "note: no miscount down to the sweep's end, so the lowest frequency is at most $low GHz"
fi
if [ "$(figure miscount_above "$run/sweep.fig")" -eq 0 ]; then
    echo "note: no miscount from the sweep's start, so the highest frequency is at least $high GHz"
fi
echo "div_low_ghz = $low"
echo "div_high_ghz = $high"
echo "chain bench CPU: $(awk -v a="$(cpu_seconds)" -v b="$start" 'BEGIN { printf "%.1f", a - b }') s"
