# Ring tuning table
# Sourced after common.sh. ring_table FOLDER TABLE "BANDS" "VOLTAGES" runs the ring,
# loaded by the Miller divider and by copies of the divider's ckp and sel_gate inputs,
# free-running with SEL low, at each band and VCTRL, and writes rows
# "band vctrl_v freq_ghz" to TABLE. A voltage is an expression that may use
# vref_lo, vmid and vref_hi, read from the bias block.

# Slowest band-0 and fastest band-15 frequency in GHz by process, with margin
ring_span() {
    case ${SIGNOFF_PROCESS:-tt} in
        ss) echo "2.0 7.8" ;;
        ff) echo "4.4 13.0" ;;
        *) echo "3.0 10.4" ;;
    esac
}

# Print a free-running ring deck up to its control section: the ring with its bias, its loads,
# and sources Vctl and Vband0 to Vband3 for the logic to alter
ring_deck_head() {
    cat <<DECK
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}

* bias and ring
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Xring ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate vdd 0 ring

* next stages as loads
* The divider is replaced by copies of its ckp gate and of its sel_gate inputs, to keep the
* free-running points of a corner within a CI run. Every load node carries a capacitor,
* because an unloaded inverter output makes trap integration ring and stop the run.
Xmiller ckp ckn m_p m_n vdd 0 miller_div2 wire={miller_wire}
Nload_ckp_p ckp_load ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nload_ckp_n ckp_load ckp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cload_ckp ckp_load 0 0.5f
Nload_gate_p gate_load sel_gate vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nload_gate_n gate_load sel_gate 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Cload_gate gate_load 0 1f
Cload_m_p m_p 0 2f
Cload_m_n m_n 0 2f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Cw_ckp ckp 0 {0.15f*cscale}
Cw_ckn ckn 0 {0.15f*cscale}
Cw_sel_gate sel_gate 0 {0.15f*cscale}
Cw_ref ref 0 {0.15f*cscale}

* bias consumers that are not in this bench
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7

* control voltage and logic inputs through source resistance
Vctl vctl_src 0 dc 0.35
Rctl vctl_src vctrl 100
Vband3 band3_src 0 dc 0
Vband2 band2_src 0 dc 0
Vband1 band1_src 0 dc 0
Vband0 band0_src 0 dc 0
Rband3 band3_src band3 1k
Rband2 band2_src band2 1k
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k
Vref ref_src 0 dc 0
Rref ref_src ref 100
Vsel sel_src 0 dc 0
Rsel sel_src sel 1k
$(ring_start)

DECK
}

# Print the control lines that set the band code
ring_band_alters() {
    local bit level
    for bit in 0 1 2 3; do
        if (( ($1 >> bit) & 1 )); then level=$SIGNOFF_VDD; else level=0; fi
        echo "alter Vband$bit dc = $level"
    done
}

ring_table() {
    local folder=$1 table=$2 bands=$3 voltages=$4
    local vdd=$SIGNOFF_VDD half deck=ring_table.sp span slowest fastest
    half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
    span=$(ring_span)
    slowest=${span% *}
    fastest=${span#* }
    mkdir -p "$folder"
    write_spiceinit "$folder"

    # Read the reference levels from the bias block alone
    bias_levels "$folder"
    local vref_lo vmid vref_hi
    vref_lo=$(figure vref_lo "$folder/bias_levels.txt")
    vmid=$(figure vmid "$folder/bias_levels.txt")
    vref_hi=$(figure vref_hi "$folder/bias_levels.txt")

    # Write the deck head
    { ring_deck_head "Ring tuning table"; echo ".control"; } > "$folder/$deck"

    # Add one transient for each band and voltage
    # The step gives 50 steps a cycle at the fastest the band can run at this process, and the
    # run holds seven periods of the slowest, of which the third to the seventh rise are timed.
    local band voltage step stop
    for band in $bands; do
        step=$(awk -v b="$band" -v f="$fastest" 'BEGIN { printf "%.3gp", 1e3 / (50 * f / 1.065 ^ (15 - b)) }')
        stop=$(awk -v b="$band" -v f="$slowest" 'BEGIN { printf "%.3gn", 0.2 + 7 / (f * 1.06 ^ b) }')
        for voltage in $voltages; do
            echo "let vset = $(awk -v vref_lo="$vref_lo" -v vmid="$vmid" -v vref_hi="$vref_hi" \
                "BEGIN { printf \"%.5f\", $voltage }")"
            echo "alter Vctl dc = \$&vset"
            ring_band_alters "$band"
            echo "tran $step $stop 0 $step uic"
            echo "let ta = -1"
            echo "let tb = -1"
            echo "meas tran ta when v(ckp)=$half rise=3"
            echo "meas tran tb when v(ckp)=$half rise=7"
            echo "if ta > 0 and tb > ta"
            echo "  let freq = 4 / (tb - ta) / 1e9"
            echo "  echo \"row $band \$&vset \$&freq\""
            echo "else"
            echo "  echo \"row_failed $band $voltage\""
            echo "end"
            echo "setplot const"
            echo "destroy all"
        done
    done >> "$folder/$deck"

    # Close the deck
    cat >> "$folder/$deck" <<DECK
echo deck_complete
.endc
.end
DECK

    local start=$SECONDS
    run_deck "$folder" "$deck"
    echo "# ring table of $(echo $bands | wc -w) bands at $(echo $voltages | wc -w) voltages took $((SECONDS - start)) s" >&2
    if grep -q "^row_failed" "$folder/${deck%.sp}.log"; then
        grep "^row_failed" "$folder/${deck%.sp}.log" >&2
        fail "the ring did not run at every point"
    fi
    if grep -q "Timestep too small\|simulation(s) aborted" "$folder/${deck%.sp}.log"; then
        fail "a ring transient stopped early (see $folder/${deck%.sp}.log)"
    fi
    {
        echo "band vctrl_v freq_ghz"
        sed -n 's/^row //p' "$folder/${deck%.sp}.log"
    } > "$table"
    local expected=$(( $(echo $bands | wc -w) * $(echo $voltages | wc -w) ))
    [ "$(tail -n +2 "$table" | wc -l)" -eq "$expected" ] || fail "the ring table has $(tail -n +2 "$table" | wc -l) rows, not $expected"
}

# Operating point of the bias block, loaded as in the IP
bias_levels() {
    local folder=$1 deck=bias_op.sp
    mkdir -p "$folder"
    write_spiceinit "$folder"
    cat > "$folder/$deck" <<DECK
Bias operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Xbias ibias_cp ibias_cml ibias_ring vmid vref_hi vref_lo vdd 0 bias
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nring ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-7 pdej=1.62e-7
.control
op
echo "vref_lo = \$&v(vref_lo)"
echo "vmid = \$&v(vmid)"
echo "vref_hi = \$&v(vref_hi)"
echo deck_complete
.endc
.end
DECK
    run_deck "$folder" "$deck"
    grep "^v[rm]" "$folder/${deck%.sp}.log" > "$folder/bias_levels.txt"
    [ "$(wc -l < "$folder/bias_levels.txt")" -eq 3 ] || fail "no bias levels in $folder/${deck%.sp}.log"
}

# Find the settled levels of the band capacitors' lower plates
# An off unit's plate has no DC path but its switch, which leaks it down until its lowest point
# nears -0.1 V, where the switch conducts backwards. From the levels that ring_start gives, that
# takes hundreds of nanoseconds at 125 C and slows the ring by about 0.3% meanwhile.
# plate_levels FOLDER BAND VCTRL runs the free ring from trial starting levels, takes each plate's
# drift between whole ring periods in 1 to 2 ns and 2 to 3 ns, and bisects each start level
# between -0.5 V and vdd on the drift's sign. It prints the levels for RING_PLATES, or nothing
# at band 0, where no unit is off. The sel_copy plates keep their node's level, because with SEL
# low their node does not switch here, so this run cannot find their level in the loop.
plate_levels() {
    local folder=$1 band=$2 vctrl=$3 vdd=$SIGNOFF_VDD half trial rates
    [ "$band" -ge 1 ] || return 0
    half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
    mkdir -p "$folder"
    write_spiceinit "$folder"
    local low="-0.5 -0.5 -0.5 -0.5 -0.5 -0.5" high="$vdd $vdd $vdd $vdd $vdd $vdd" levels
    for trial in 1 2 3 4 5 6; do
        levels=$(awk -v l="$low" -v h="$high" 'BEGIN { split(l, a); split(h, b); for (k = 1; k <= 6; k++) printf "%.4f ", (a[k] + b[k]) / 2 }')
        levels=${levels% }
        {
            RING_PLATES=$levels ring_deck_head "Band plate levels"
            echo ".control"
            echo "alter Vctl dc = $vctrl"
            ring_band_alters "$band"
            echo "tran 2p 3n 0 2p uic"
            echo "set wr_singlescale"
            echo "wrdata plates_$trial.txt v(ckp) v(xring.unit1a) v(xring.unit1b) v(xring.unit1c) v(xring.unit1d) v(xring.unit1e) v(xring.unit1f)"
            echo "echo deck_complete"
            echo ".endc"
            echo ".end"
        } > "$folder/plates_$trial.sp"
        run_deck "$folder" "plates_$trial.sp"

        # Take each plate's drift in V/ns between whole periods
        rates=$(awk -v half="$half" '
            $1 + 0 == $1 {
                t = $1 * 1e9
                if (n) for (k = 1; k <= 6; k++) area[k] += ($(k + 2) + last[k]) / 2 * (t - previous_t)
                if (n && previous_ckp < half && $2 >= half) {
                    if (t >= 1 && !a) a = t
                    if (t <= 2) b = t
                    if (t <= 3) c = t
                    for (k = 1; k <= 6; k++) at[k, t] = area[k]
                }
                for (k = 1; k <= 6; k++) last[k] = $(k + 2)
                previous_ckp = $2; previous_t = t; n++
            }
            END {
                if (!a || !(b > a) || !(c > b)) exit 1
                for (k = 1; k <= 6; k++) {
                    first = (at[k, b] - at[k, a]) / (b - a); second = (at[k, c] - at[k, b]) / (c - b)
                    printf "%.6e ", (second - first) / ((c - a) / 2)
                }
            }' "$folder/plates_$trial.txt") || fail "plate_levels: no whole ring periods in $folder/plates_$trial.txt"
        echo "# band plates, trial $trial: start $levels V, drift $rates V/ns" >&2

        # Keep the half of each interval where the drift changes sign
        low=$(awk -v l="$low" -v m="$levels" -v r="$rates" 'BEGIN { split(l, a); split(m, c); split(r, d); for (k = 1; k <= 6; k++) printf "%s ", (d[k] > 0 ? c[k] : a[k]) }')
        high=$(awk -v h="$high" -v m="$levels" -v r="$rates" 'BEGIN { split(h, b); split(m, c); split(r, d); for (k = 1; k <= 6; k++) printf "%s ", (d[k] > 0 ? b[k] : c[k]) }')
    done
    awk -v l="$low" -v h="$high" -v vdd="$vdd" 'BEGIN { split(l, a); split(h, b); for (k = 1; k <= 5; k++) printf "%.4f ", (a[k] + b[k]) / 2; print vdd }'
}
