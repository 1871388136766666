# Arbiter offset over mismatch seeds

# Arbiter mismatch
char_arbiter_seeds="1 2 3 4"
char_arbiter_sigma=0.02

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
