#!/usr/bin/env python3
"""Datasheet plots from bench run folders."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    for row in rows:
        if len(row) != len(names):
            sys.exit(f"{path}: a row has {len(row)} fields, the header {len(names)}")
    return names, rows


def tuning_curves(table, out, run):
    names, rows = read_table(table)
    bands = {}
    for row in rows:
        band, volts, freq = int(row[0]), float(row[1]), float(row[2])
        bands.setdefault(band, []).append((volts, freq))

    # Draw one line per band
    figure, axes = plt.subplots(figsize=(6, 4.5))
    for band, points in sorted(bands.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=f"{band}")
    axes.axhspan(5.6, 6.8, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning by band, {run}")
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"wrote {out}")


def lock_transient(wave, errors, out, run):
    names, rows = read_table(wave)
    time_index, vctrl_index = names.index("time"), names.index("v(xtop.vctrl)")
    step = max(1, len(rows) // 4000)
    time_ns = [float(row[time_index]) * 1e9 for row in rows[::step]]
    vctrl_mv = [float(row[vctrl_index]) * 1e3 for row in rows[::step]]
    _, error_rows = read_table(errors)
    cycles = [(float(row[1]), float(row[2])) for row in error_rows if row[2] != "missing"]

    # Draw VCTRL above the error per reference cycle
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(time_ns, vctrl_mv, linewidth=0.8)
    top.set_ylabel("VCTRL (mV)")
    top.set_title(f"Transistor loop, {run}")
    bottom.plot([c[0] for c in cycles], [c[1] for c in cycles], marker="o", markersize=4)
    bottom.axhline(0, color="0.6", linewidth=0.6)
    bottom.set_ylabel("injected error (ps)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring", help="ring bench run folder (tuning.txt)")
    parser.add_argument("--loop", help="loop bench run folder (edge.txt, edge.errors of the edge run)")
    parser.add_argument("--run", required=True, help="words naming the run, for the titles")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    if not args.ring and not args.loop:
        sys.exit("give --ring, --loop or both")
    if args.ring:
        tuning_curves(pathlib.Path(args.ring) / "tuning.txt", pathlib.Path(args.out) / "tuning_curves.png", args.run)
    if args.loop:
        folder = pathlib.Path(args.loop)
        lock_transient(folder / "edge.txt", folder / "edge.errors", pathlib.Path(args.out) / "lock_transient.png", args.run)


if __name__ == "__main__":
    main()
