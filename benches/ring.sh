#!/usr/bin/env bash
# Ring tuning bench
source benches/common.sh
source benches/ring_table.sh
need_signoff

# Sweep every band over the usable VCTRL range
voltages="vref_lo vmid vref_hi"
table="$SIGNOFF_DIR/tuning.txt"
ring_table "$SIGNOFF_DIR" "$table" "$(seq -s ' ' 0 15)" "$voltages"
cat "$SIGNOFF_DIR/bias_levels.txt"

# Reduce the table to the range figures
"$bin/band_overlap" --table "$table"
