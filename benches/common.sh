# Seiquad bench helpers
# Sourced by the bench scripts. They run from the project root under signoff,
# which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner values.

set -euo pipefail

root=$(pwd)
bin="$root/build/measure/bin"
: "${PDK_ROOT:=/opt/pdk}"

fail() {
    echo "error: $*" >&2
    exit 1
}

# Check the environment that signoff provides
need_signoff() {
    local name
    for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD; do
        [ -n "${!name:-}" ] || fail "$name is not set; run this bench through signoff"
    done
    [ -f "$SIGNOFF_HEADER" ] || fail "no header $SIGNOFF_HEADER"
    [ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
    [ -x "$bin/injected_error" ] || fail "measurement programs not built (make all)"
    command -v ngspice > /dev/null || fail "ngspice not found"
}

# Write the simulator start-up file into a run folder
write_spiceinit() {
    cat > "$1/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT
}

# Run one deck in its folder and insist that it reached its end marker
run_deck() {
    local folder=$1 deck=$2 log=${2%.sp}.log
    echo "running $deck in $folder" >&2
    (cd "$folder" && ngspice -b "$deck" > "$log" 2>&1) || fail "ngspice failed on $deck (see $folder/$log)"
    grep -q "^deck_complete" "$folder/$log" || fail "$deck stopped before its end (see $folder/$log)"
}

# Print the band code as sources through 1 kohm, as the logic drives it
band_sources() {
    local band=$1 bit level
    for bit in 3 2 1 0; do
        if (( (band >> bit) & 1 )); then level="{vdd}"; else level=0; fi
        echo "Vband$bit band${bit}_src 0 dc $level"
        echo "Rband$bit band${bit}_src band$bit 1k"
    done
}

# Read one "name = value" figure from a file
figure() {
    local name=$1 file=$2 value
    value=$(sed -n "s/^$name = *\([^ ]*\).*/\1/p" "$file" | tail -n 1)
    [ -n "$value" ] || fail "no figure $name in $file"
    echo "$value"
}

# Print the CPU seconds that this bench and its finished simulations have used
cpu_seconds() {
    awk -v tick="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.1f", ($12 + $13 + $14 + $15) / tick }' "/proc/$$/stat"
}

# Fail a transient deck whose log shows that ngspice gave up before its end
# check_finished FOLDER DECK
check_finished() {
    ! grep -q "Timestep too small\|simulation(s) aborted" "$1/${2%.sp}.log" \
        || fail "$2 stopped early (see $1/${2%.sp}.log)"
}

# Run a transient deck and insist that its written wave reaches the stop time
# run_transient FOLDER DECK WAVE STOP_S
run_transient() {
    local folder=$1 deck=$2 wave=$3 stop=$4 last
    run_deck "$folder" "$deck"
    check_finished "$folder" "$deck"
    last=$(tail -n 1 "$folder/$wave" 2>/dev/null | awk '{ print $1 }')
    awk -v t="$last" -v s="$stop" 'BEGIN { exit !(t + 0 >= 0.999 * s) }' \
        || fail "$wave ends at ${last:-no data} s, before its stop $stop s"
}

# Print the control lines that time REF through the injection stage with the reference selected
# Both the search and the loop bench take reference_to_inject from them; $half is the bench's mid-rail.
reference_delay_control() {
    cat <<CONTROL
.control
tran 1p 300p 0 1p uic
let delay = -1
meas tran delay trig v(ref) val=$half rise=1 targ v(xring.inject) val=$half fall=1 td=100p
if delay > 0
  echo "reference_to_inject = \$&delay"
end
echo deck_complete
.endc
CONTROL
}

# Print the control lines that run a closed loop until it has held lock for HOLD cycles or
# run MAX cycles, checking each window 0.6 ns after its reference edge as the logic counts
# lock: an injected error within LOCK_PS and the PFD's wide flag clear. The settle and the
# loop bench stop their runs by them; $vdd and $half are the bench's supply and mid-rail.
# held_stop_control REF_START MAX HOLD LOCK_PS PRINT_STEP MAX_STEP
held_stop_control() {
    local ref_start=$1 max_cycles=$2 hold_cycles=$3 lock_window_ps=$4 step=$5 max_step=$6
    echo "let held = 0"
    echo "let cycle = 0"
    echo "stop when time > $(awk -v t="$ref_start" 'BEGIN { printf "%.6e", t + 0.6e-9 }')"
    echo "tran $step $(awk -v t="$ref_start" -v n="$max_cycles" 'BEGIN { printf "%.6e", t + n * 2.5e-9 }') 0 $max_step uic"
    cat <<CONTROL
while cycle < $max_cycles
  let from = $ref_start - 0.3e-9 + cycle * 2.5e-9
  let w_open = -1
  let w_close = -1
  let t_inj = -1
  let t_nat = -1
  let flag = $vdd
  meas tran w_open when v(xtop.sel_pd)=$half rise=1 from=\$&from
  let from = w_open + 1e-12
  meas tran w_close when v(xtop.sel_pd)=$half fall=1 from=\$&from
  meas tran t_inj when v(xtop.inj_edge)=$half rise=1 from=\$&w_open
  meas tran t_nat when v(xtop.nat_edge)=$half rise=1 from=\$&w_open
  let at = w_close + 300e-12
  meas tran flag find v(wide) at=\$&at
  let error = t_nat - t_inj
  let cycle = cycle + 1
  if w_open > 0 and w_close > w_open and t_inj > 0 and t_inj < w_close and t_nat > 0 and t_nat < w_close and abs(error) <= ${lock_window_ps}e-12 and flag < $half
    let held = held + 1
  else
    let held = 0
  end
  echo "check cycle \$&cycle error \$&error flag \$&flag held \$&held"
  if held >= $hold_cycles
    break
  end
  if cycle < $max_cycles
    delete all
    let next = $ref_start + 0.6e-9 + cycle * 2.5e-9
    set next = "\$&next"
    stop when time > \$next
    resume
  end
end
CONTROL
}

# Print the starting levels of the ring nodes and of the band capacitors' lower plates
# Each plate starts at the level of the ring node above it. A plate left at 0 V under a high
# node is pumped up through its off switch for tens of periods, which slows the ring by about
# 0.3% over that time. The argument is the ring's instance path (xring. by default). A bench
# that has found the plates' settled levels puts them in RING_PLATES, in the order inject,
# ring2, feedback, natural, natural_load and sel_copy.
ring_start() {
    awk -v vdd="$SIGNOFF_VDD" -v ring="${1:-xring.}" -v plates="${RING_PLATES:-}" '
        tolower($1) == ".subckt" && tolower($2) == "ring" { inside = 1; next }
        inside && tolower($1) == ".ends" { exit }
        BEGIN { level["inject"] = 0; level["ring2"] = 0; level["feedback"] = vdd
                level["natural"] = 0; level["natural_load"] = vdd; level["sel_copy"] = vdd
                if (split(plates, settled) == 6) {
                    level["inject"] = settled[1]; level["ring2"] = settled[2]; level["feedback"] = settled[3]
                    level["natural"] = settled[4]; level["natural_load"] = settled[5]; level["sel_copy"] = settled[6]
                }
                plates = "" }
        inside && $1 ~ /^[Cc]unit/ && ($2 in level) { plates = plates sprintf(" v(%s%s)=%s", ring, $3, level[$2]) }
        END { printf ".ic v(%sinject)=0 v(%sring2)=0 v(%sfeedback)=%s%s\n", ring, ring, ring, vdd, plates }' "$SIGNOFF_NETLIST"
}
