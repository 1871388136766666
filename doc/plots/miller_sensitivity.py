#!/usr/bin/env python3
"""Miller divider sensitivity curves from miller bench run folders."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

POINT = re.compile(r"^sensitivity f_ghz (\S+) drive_v (\S+) sensitivity_v (\S+) margin_db (\S+)")


def read_curve(folder):
    log = pathlib.Path(folder) / "command.log"
    points = []
    for line in log.read_text().splitlines():
        match = POINT.match(line)
        if match:
            points.append(tuple(float(value) for value in match.groups()))
    if not points:
        sys.exit(f"{log}: no sensitivity lines")
    return sorted(points)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--out", required=True)
    parser.add_argument("curves", nargs="+", help="LABEL=FOLDER of a miller bench run")
    args = parser.parse_args()

    # Draw sensitivity and drive per corner, doubled wire loads dashed
    figure, axes = plt.subplots(figsize=(6, 4.5))
    colours = {}
    for item in args.curves:
        label, folder = item.split("=", 1)
        corner = label.split()[0]
        colour = colours.setdefault(corner, f"C{len(colours)}")
        doubled = "x2" in label
        points = read_curve(folder)
        freq = [p[0] for p in points]
        axes.plot(freq, [p[2] * 1e3 for p in points], color=colour, linestyle="--" if doubled else "-",
                  marker="o", markersize=3, label=f"{label} sensitivity")
        if not doubled:
            axes.plot(freq, [p[1] * 1e3 for p in points], color=colour, linestyle=":", label=f"{corner} drive")
    axes.axvspan(5.6, 6.8, color="0.9", zorder=0)
    axes.set_yscale("log")
    axes.set_yticks([100, 150, 200, 300, 500, 700])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("differential input amplitude (mV)")
    axes.set_title(f"Miller divider sensitivity, {args.run}", fontsize=9)
    axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
