#!/usr/bin/env bash
# Development deck runner
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: benches/dev/run.sh DECK.sp" >&2; exit 2; }
deck=$(realpath "$1")
[ -f "$deck" ] || { echo "error: no deck $1" >&2; exit 1; }
: "${PDK_ROOT:=/opt/pdk}"

# Run in a folder of its own under build/dev
folder=build/dev/$(basename "$deck" .sp)
mkdir -p "$folder"
cat > "$folder/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT
echo "running $deck in $folder"
cd "$folder" && ngspice -b "$deck" 2>&1 | tee "$(basename "$deck" .sp).log"
