# Ring-like drive for the divider benches
# Sourced after common.sh by the miller, chain and iq benches.

# The devices of the ring's clock output buffer and select-gate tap, by name
ring_clock_devices="Ntapn Ntapp Nbufbn Nbufbp Ntgn Ntgp Nxcbn Nxcbp Nxccn Nxccp Nckpn Nckpp Ncknn Ncknp
Nxcpn Nxcpp Nxcnn Nxcnp Nckdn Nckdp Ngaten Ngatep Cw_clk_a Cw_clk_b Cw_clk_c"

# The ramp of a ring-like edge, 0 to 100% (about 18 ps from 20 to 80%, measured on the ring at tt)
ring_edge_s=30e-12

# The last drivers and their keepers, which the Miller bench may put on reduced rails
ring_clock_drivers="Nckpn Nckpp Ncknn Ncknp Nxcpn Nxcpp Nxcnn Nxcnp"

# Write a copy of the ring's clock buffer, taken line by line from the ring in the netlist
# ring_clock_copy FILE: the subcircuit ring_clock_copy inject feedback ckp ckn sel_gate vdd vss
# rail_hi rail_lo, where the drivers of ckp and ckn and their keepers sit between rail_hi and
# rail_lo, so that their swing can be set while their edges and source impedance stay the ring's.
ring_clock_copy() {
    local file=$1 found expected
    awk -v names="$ring_clock_devices" -v drivers="$ring_clock_drivers" '
        BEGIN {
            n = split(names, list, /[ \n]+/)
            for (i = 1; i <= n; i++) wanted[list[i]] = 1
            n = split(drivers, list, /[ \n]+/)
            for (i = 1; i <= n; i++) driver[list[i]] = 1
            print ".subckt ring_clock_copy inject feedback ckp ckn sel_gate vdd vss rail_hi rail_lo cw=0.15f"
        }
        $1 == ".subckt" && $2 == "ring" { inside = 1; next }
        inside && $1 == ".ends" { inside = 0 }
        inside && ($1 in wanted) {
            if ($1 in driver) {
                # source and body of a driver or keeper go to the reduced rails
                for (k = 4; k <= 5; k++) {
                    if ($k == "vdd") $k = "rail_hi"
                    else if ($k == "vss") $k = "rail_lo"
                }
            }
            print
        }
        END { print ".ends ring_clock_copy" }
    ' "$SIGNOFF_NETLIST" > "$file"
    found=$(grep -c '^[NC]' "$file" || true)
    expected=$(echo $ring_clock_devices | wc -w)
    [ "$found" -eq "$expected" ] \
        || fail "the ring's clock buffer has changed: $found of its $expected devices found in $SIGNOFF_NETLIST"
}

# Print a PWL list of ring-like edges on the ring's mux output at a fixed frequency
# ring_edges FREQ_HZ STOP_S INVERT: the inject node of a ring at that frequency, with the
# ring's own edges, starting low.
ring_edges() {
    awk -v f="$1" -v stop="$2" -v invert="$3" -v vdd="$SIGNOFF_VDD" -v edge="$ring_edge_s" '
        BEGIN {
            period = 1 / f
            if (edge > 0.3 * period) edge = 0.3 * period
            low = invert ? vdd : 0
            high = invert ? 0 : vdd
            printf "0 %g", low
            for (t = period / 4; t < stop; t += period) {
                printf " %.6e %g %.6e %g", t, low, t + edge, high
                printf " %.6e %g %.6e %g\n+", t + period / 2, high, t + period / 2 + edge, low
            }
            printf "\n"
        }'
}

# Print the wire of each net between blocks, as the top level has it
# The Miller outputs carry the Miller wire scale with the cell.
wire_loads() {
    local net
    for net in "$@"; do
        case $net in
            m_p | m_n) echo "Cw_$net $net 0 {0.15f*miller_wire*cscale}" ;;
            *) echo "Cw_$net $net 0 {0.15f*cscale}" ;;
        esac
    done
}

# Print the bias block with the pump's and the ring's bias ports ended in diodes
bias_block() {
    cat <<LINES
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
LINES
}

# Print the starting voltages of the Miller outputs, the CML clock and the CML latches
# Each pair starts slightly off balance, since a noiseless run can rest at a symmetric point,
# and the kicks on the Miller outputs and the CML clock match, so the coupling capacitors
# between them start balanced.
chain_start() {
    cat <<LINES
.ic v(m_p)={0.65*vdd+0.015} v(m_n)={0.65*vdd-0.015}
.ic v(xcml.ckbias)={0.6*vdd} v(xcml.ckpi)={0.6*vdd+0.015} v(xcml.ckni)={0.6*vdd-0.015}
.ic v(ip)={vdd-0.14} v(in)={vdd-0.16} v(qp)={vdd-0.14} v(qn)={vdd-0.16}
LINES
}

# Write the divider chain as the ring drives it, every stage loaded by the next
# chain_netlist FILE: a copy of the ring's clock buffer on full rails drives the Miller divider,
# the CML divider, the CML-to-CMOS buffers and the TSPC divider with its select path idle
# (inj_en low, select code 0). The caller adds the sources of inject and feedback, which are
# ring-like edges, and ring_clock_copy.sp in the same folder.
chain_netlist() {
    cat > "$1" <<DECK
.include ring_clock_copy.sp
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}
Xdrive inject feedback ckp ckn sel_gate vdd 0 vdd 0 ring_clock_copy
Xmiller ckp ckn m_p m_n vdd 0 miller_div2 wire={miller_wire}
$(bias_block)
Xcml m_p m_n ip in qp qn ibias_cml vdd 0 cml_div2
Xbuf ip in qp qn i ib q qb vdd 0 cml2cmos
Xtspc i q ckp sel_gate inj_en count_i code3 code2 code1 code0 sel fb_clk div_state1 div_state0 vdd 0 tspc_div4

* wires between the blocks, as in the top level
$(wire_loads ckp ckn sel_gate sel m_p m_n ip in qp qn)

* loads of the IP's outputs, and of sel as the ring's select receiver sees it
Cload_i i 0 2f
Cload_ib ib 0 2f
Cload_q q 0 2f
Cload_qb qb 0 2f
Cload_fb fb_clk 0 2f
Cload_ds1 div_state1 0 1f
Cload_ds0 div_state0 0 1f
Cload_sel sel 0 1f

* the select path idle, as in the search state
Vinj inj_en 0 0
Vcount count_i 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* start the dividers off balance
$(chain_start)
DECK
}
