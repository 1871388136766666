#!/usr/bin/env bash
# Ring tuning bench
source benches/common.sh
source benches/ring_table.sh
need_signoff

# Sweep every band at both ends of the usable VCTRL range
# Frequency rises monotonically with VCTRL, so the two ends give each band's range.
voltages="vref_lo vref_hi"
table="$SIGNOFF_DIR/tuning.txt"
ring_table "$SIGNOFF_DIR" "$table" "$(seq -s ' ' 0 15)" "$voltages"
cat "$SIGNOFF_DIR/bias_levels.txt"

# Reduce the table to the range figures
"$bin/band_overlap" --table "$table"
