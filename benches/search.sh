#!/usr/bin/env bash
# Band search path bench
source benches/common.sh
need_signoff

run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
write_spiceinit "$run"

# Lowest band-0 frequency to size each run, by process, with margin below the ring bench's
case ${SIGNOFF_PROCESS:-tt} in
    ss) slowest_ghz=2.1 ;;
    ff) slowest_ghz=4.6 ;;
    *) slowest_ghz=3.2 ;;
esac

# Run the ring and divider chain free at vmid in one band
band_deck() {
    local band=$1 stop=$2 deck=band$1.sp
    cat > "$run/$deck" <<DECK
Band search path, band $band
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vmid band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd vdd 0 ring
Xmiller ckp ckn m_p m_n vdd 0 miller_div2 wire={miller_wire}
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd 0 cml2cmos
Xtspc i q ckp inj_en sel fb_clk div_state1 div_state0 vdd 0 tspc_div4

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
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=8

* logic inputs through source resistance, injection off
$(band_sources "$band")
Vinj inj_src 0 dc 0
Rinj inj_src inj_en 1k
Vref ref_src 0 dc 0
Rref ref_src ref 100

* start the coupled clock and buffer nodes at their operating points, slightly off
* balance, because they would take about 10 ns to charge from zero and an uneven
* start skews I against Q until then
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015} v(ip)={vdd-0.14} v(in)={vdd-0.16} v(qp)={vdd-0.14} v(qn)={vdd-0.16}
.ic v(xbuf.ai)={vdd/2+0.01} v(xbuf.aib)={vdd/2-0.01} v(xbuf.aq)={vdd/2+0.01} v(xbuf.aqb)={vdd/2-0.01}
.ic v(xbuf.bi)={vdd/2} v(xbuf.bib)={vdd/2} v(xbuf.bq)={vdd/2} v(xbuf.bqb)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p $stop uic
wrdata band$band.txt v(ckp) v(i) v(fb_clk)
echo deck_complete
.endc
.end
DECK
    run_deck "$run" "$deck"
}

# Check the count of every band
miscounts=0
for band in $(seq 0 15); do
    stop=$(awk -v b="$band" -v f="$slowest_ghz" 'BEGIN { printf "%.3gn", 2.5 + 2.3 * 16 / (f * 1.062 ^ b) }')
    band_deck "$band" "$stop"
    "$bin/division" --wave "$run/band$band.txt" --fast "v(ckp)" --slow "v(i)" --ratio 4 \
        --threshold "$half" --from 2e-9 > "$run/band$band.chain"
    "$bin/division" --wave "$run/band$band.txt" --fast "v(i)" --slow "v(fb_clk)" --ratio 4 \
        --threshold "$half" --from 2e-9 > "$run/band$band.tspc"
    chain=$(figure miscount "$run/band$band.chain")
    tspc=$(figure miscount "$run/band$band.tspc")
    ring_ghz=$(figure fast_ghz "$run/band$band.chain")
    echo "# band $band: ring $ring_ghz GHz, Miller and CML miscount $chain, TSPC miscount $tspc"
    if [ "$chain" != 0 ] || [ "$tspc" != 0 ]; then
        miscounts=$((miscounts + 1))
    fi
done
echo "band_miscounts = $miscounts"
