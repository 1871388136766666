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
