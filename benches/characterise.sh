# Block characterisation for the loop model

# Lock point and loop
char_target_hz=6.4e9
char_ratio=16
char_ref_period=2.5e-9

# Noise sweep of the ring and the pump
char_noise_sweep="dec 2 1e4 1e9"

# Detector edges
char_edge_time=15e-12

# Every block port the characterisation knows, each on the net of the same name
char_known_ports="ref sel vctrl band3 band2 band1 band0 ibias_ring ckp ckn inj_edge nat_edge sel_pd sel_gate
    vdd vss inp inn outp outn ip in qp qn ibias_cml i ib q qb inj_en count_i sel_code3 sel_code2 sel_code1 sel_code0
    fb_clk div_state1 div_state0 a b up upb dn dnb wide swap early trim6 trim5 trim4 trim3 trim2 trim1 trim0
    hold acq_up acq_dn pump_en vmid vref_hi vref_lo ibias_cp vhi vlo"

# Print a block's ports from the netlist
char_ports() {
    local cell=$1 ports
    ports=$(awk -v cell="$cell" '
        tolower($1) == ".subckt" && tolower($2) == tolower(cell) { inside = 1
            for (i = 3; i <= NF; i++) if ($i !~ /=/) printf "%s ", $i; next }
        inside && /^\+/ { for (i = 2; i <= NF; i++) if ($i !~ /=/) printf "%s ", $i; next }
        inside { exit }' "$SIGNOFF_NETLIST")
    [ -n "$ports" ] || fail "no subcircuit $cell in $SIGNOFF_NETLIST"
    echo "$ports"
}

char_has_port() {
    [[ " $(char_ports "$1") " == *" $2 "* ]]
}

# Print an instance line, each port on its own net unless given as PORT=NET
char_instance() {
    local name=$1 cell=$2 port net line
    shift 2
    declare -A override=()
    for pair in "$@"; do
        override[${pair%%=*}]=${pair#*=}
    done
    line=$name
    for port in $(char_ports "$cell"); do
        if [ -n "${override[$port]:-}" ]; then
            net=${override[$port]}
        elif [[ " $(echo $char_known_ports) " == *" $port "* ]]; then
            net=$port
            [ "$port" = vss ] && net=0
        else
            fail "block $cell has a port $port that the characterisation does not connect"
        fi
        line+=" $net"
    done
    echo "$line $cell"
}

# Check that a net exists inside a block
char_need_net() {
    local cell=$1 net=$2
    awk -v cell="$cell" -v net="$net" '
        tolower($1) == ".subckt" && tolower($2) == tolower(cell) { inside = 1 }
        inside && tolower($1) == ".ends" { exit }
        inside && $1 !~ /^[.*+]/ { for (i = 2; i <= NF; i++) if ($i == net) { found = 1; exit } }
        END { exit !found }' "$SIGNOFF_NETLIST" || fail "block $cell has no net $net"
}

# Keep the children's CPU seconds so far in char_cpu_seconds
# times must run in this shell, because a subshell does not see the children.
char_cpu() {
    local file=${char_folder:-/tmp}/.times
    times > "$file"
    char_cpu_seconds=$(awk 'NR == 2 { s = 0; for (i = 1; i <= 2; i++) { split($i, p, "m"); s += p[1] * 60 + p[2] }
        printf "%.1f", s }' "$file")
}

# Time one step and report it
char_step() {
    local label=$1 wall cpu
    shift
    wall=$(date +%s.%N)
    char_cpu
    cpu=$char_cpu_seconds
    "$@"
    char_cpu
    echo "# $label took $(awk -v a="$(date +%s.%N)" -v b="$wall" 'BEGIN { printf "%.1f", a - b }') s," \
        "$(awk -v a="$char_cpu_seconds" -v b="$cpu" 'BEGIN { printf "%.1f", a - b }') s of CPU"
}

# Check that a value is a finite number, optionally within limits
char_number() {
    local name=$1 value=$2 low=${3:-} high=${4:-}
    awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN {
        if (v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) exit 1
        if (lo != "" && v + 0 < lo + 0) exit 1
        if (hi != "" && v + 0 > hi + 0) exit 1 }' \
        || fail "$name is '$value', not a number${low:+ from $low}${high:+ to $high}"
}

# Start a deck with the corner, the cells and the supply
char_deck_head() {
    cat <<DECK
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param miller_wire=${SIGNOFF_MILLER_WIRE:-1}
.option method=trap

Vdd vdd 0 {vdd}
DECK
}

# Print the ring loaded as in the period table, free-running with SEL low unless REF and SEL
# waves are given
char_ring_circuit() {
    local vctrl=$1 band=$2 source_extra=${3:-} reference=${4:-dc 0} select=${5:-dc 0}
    cat <<DECK
* bias and ring
$(char_instance Xbias bias)
$(char_instance Xring ring)
Ncp ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07
Ncml ibias_cml ibias_cml 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07

* next stages as loads, as in the period table
$(char_instance Xmiller miller_div2 inp=ckp inn=ckn outp=m_p outn=m_n) wire={miller_wire}
Nload_ckp_p ckp_load ckp vdd vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Nload_ckp_n ckp_load ckp 0 0 nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=2.16e-7 pdej=2.16e-7
Cload_ckp ckp_load 0 0.5f
$(char_has_port ring sel_gate && cat <<GATE
Nload_gate_p gate_load sel_gate vdd vdd pmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Nload_gate_n gate_load sel_gate 0 0 nmos_lvt l=20n nfin=8 asej=1.166e-14 adej=1.166e-14 psej=5.4e-7 pdej=5.4e-7
Cload_gate gate_load 0 1f
Cw_sel_gate sel_gate 0 {0.15f*cscale}
GATE
)
Cload_m_p m_p 0 2f
Cload_m_n m_n 0 2f
Cload_inj inj_edge 0 1f
Cload_nat nat_edge 0 1f
Cload_selpd sel_pd 0 1f
Cw_ckp ckp 0 {0.15f*cscale}
Cw_ckn ckn 0 {0.15f*cscale}
Cw_ref ref 0 {0.15f*cscale}

* control voltage, band and logic inputs through source resistance
Vctl vctl_src 0 dc $vctrl $source_extra
Rctl vctl_src vctrl 100
$(band_sources "$band")
Vref ref_src 0 $reference
Rref ref_src ref 100
Vsel sel_src 0 $select
Rsel sel_src sel 1k
DECK
}

# Steps, one file each
source benches/characterise/ring.sh
source benches/characterise/chain.sh
source benches/characterise/ring_noise.sh
source benches/characterise/pump.sh
source benches/characterise/detector.sh
source benches/characterise/arbiter.sh
source benches/characterise/injection.sh
source benches/characterise/reference_noise.sh
source benches/characterise/params.sh

# Measure every block figure of the loop model at this corner and write the parameter file
characterise() {
    local folder=$1 params=$2 wall
    need_signoff
    char_folder=$folder
    mkdir -p "$folder"
    wall=$(date +%s.%N)
    char_cpu
    local cpu_start=$char_cpu_seconds

    # Check that every block port has a net here, in this shell so that a miss stops the bench
    local cell
    for cell in bias ring miller_div2 cml_div2 cml2cmos tspc_div4 pfd arbiter charge_pump; do
        char_instance Xcheck "$cell" > /dev/null
    done

    # Ring, chain, injection stage and ring noise at the lock point
    char_step "ring period table and lock point" char_ring "$folder/ring"
    char_step "select window and divider pins" char_chain "$folder/chain"
    char_lead=$(awk '$1 == "detector_lead_s" { print $2 }' "$folder/chain/window.txt")
    char_width=$(awk '$1 == "detector_width_s" { print $2 }' "$folder/chain/window.txt")
    char_number "detector window lead" "$char_lead" 5e-12 150e-12
    char_number "detector window width" "$char_width" 20e-12 200e-12
    char_step "injection stage" char_injection "$folder/injection" "$char_band" "$char_vctrl_lock" \
        "$(awk '$1 == "window_early_s" { print $2 }' "$folder/chain/window.txt")" \
        "$(awk '$1 == "window_late_s" { print $2 }' "$folder/chain/window.txt")"
    cat "$folder/injection/figures.txt"
    if [ "${char_with_reference_noise:-no}" = yes ]; then
        char_step "reference path noise" char_reference_noise "$folder/reference"
    fi
    char_step "ring sensitivity" char_ring_isf "$folder/isf"
    char_step "ring noise" char_ring_noise "$folder/noise" "$folder/isf/isf.txt"
    char_ring_spectrum "$folder/noise" "$folder/noise/ring_spectrum.txt"
    char_ring_load=$(awk '$1 == "ring_vctrl_load_f" { print $2 }' "$folder/noise/ring_spectrum.txt")
    char_ring_gate=$(awk '$1 == "ring_gate_current_a" { print $2 }' "$folder/noise/ring_spectrum.txt")
    char_number "ring control gate load" "$char_ring_load" 1e-15 1e-12
    char_number "ring control gate current" "$char_ring_gate" -1e-6 1e-6

    # Pump, detector and arbiter
    char_step "pump" char_pump "$folder/pump"
    char_step "detector sweep" char_detector "$folder/pump"
    char_pump_figures "$folder/pump"
    char_step "arbiter over mismatch seeds" char_arbiter "$folder/arbiter"

    char_write "$folder" "$params"
    char_cpu
    echo "# characterisation at $SIGNOFF_CORNER took $(awk -v a="$(date +%s.%N)" -v b="$wall" 'BEGIN { printf "%.0f", a - b }') s," \
        "$(awk -v a="$char_cpu_seconds" -v b="$cpu_start" 'BEGIN { printf "%.0f", a - b }') s of CPU"
}
