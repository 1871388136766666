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

# Run a transient deck and insist that its written wave reaches the stop time
# run_transient FOLDER DECK WAVE STOP_S
run_transient() {
    local folder=$1 deck=$2 wave=$3 stop=$4 last
    run_deck "$folder" "$deck"
    ! grep -q "Timestep too small\|simulation(s) aborted" "$folder/${deck%.sp}.log" \
        || fail "$deck stopped early (see $folder/${deck%.sp}.log)"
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
