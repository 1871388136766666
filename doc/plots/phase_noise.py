#!/usr/bin/env python3
"""Phase noise of the locked MDLL by source."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["freq_hz", "free_ring_dbc", "ring_white_dbc", "ring_flicker_dbc", "pump_dbc", "reference_dbc", "total_dbc"]
LABELS = {
    "free_ring_dbc": "ring free-running",
    "ring_white_dbc": "ring white, in the loop",
    "ring_flicker_dbc": "ring flicker, in the loop",
    "pump_dbc": "pump and bias",
    "reference_dbc": "reference receiver and branch",
    "total_dbc": "total",
}


def read_table(path):
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    if names != COLUMNS:
        sys.exit(f"{path}: the header is {names}, not {COLUMNS}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            sys.exit(f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            sys.exit(f"{path}: line {number} holds a field that is not a number")
    if len(rows) < 2:
        sys.exit(f"{path}: fewer than two rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True, help="phase-noise table written by jitter --table")
    parser.add_argument("--jitter", required=True, help="output of the jitter program for the same run")
    parser.add_argument("--run", required=True, help="what made the table, for the title")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()

    # Read the table and the integrated figures
    rows = read_table(options.table)
    figures = {}
    for line in pathlib.Path(options.jitter).read_text().split("\n"):
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            figures[parts[0]] = float(parts[2])
    for name in ("jitter_ps", "jitter_ring_ps", "jitter_pump_ps", "jitter_reference_ps"):
        if name not in figures:
            sys.exit(f"{options.jitter}: no figure {name}")

    # Draw each source against offset frequency
    frequency = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 4.2))
    for index, name in enumerate(COLUMNS[1:], start=1):
        style = {"linestyle": ":", "color": "0.5"} if name == "free_ring_dbc" else {}
        if name == "total_dbc":
            style = {"color": "black", "linewidth": 1.6}
        axes.semilogx(frequency, [row[index] for row in rows], label=LABELS[name], **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise at 6.4 GHz (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {options.run}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.text(0.02, 0.03,
              f"{figures['jitter_ps']:.2f} ps rms, 10 kHz to 200 MHz (ring {figures['jitter_ring_ps']:.2f},"
              f" pump and bias {figures['jitter_pump_ps']:.2f}, reference {figures['jitter_reference_ps']:.2f})\n"
              "model estimate from simulated sensitivities and device noise,\nBSIM-CMG default flicker",
              transform=axes.transAxes, fontsize=6.5, va="bottom")
    figure.tight_layout()
    figure.savefig(options.out, dpi=100)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
