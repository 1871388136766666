#!/usr/bin/env python3
"""Model cold start plot from a model trace."""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_trace(path):
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    needed = ["time_us", "band", "vctrl_v", "error_ps", "lock", "trim_done"]
    for name in needed:
        if name not in names:
            sys.exit(f"{path}: no column {name}")
    columns = {name: [] for name in needed}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            sys.exit(f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        for name in needed:
            text = fields[names.index(name)]
            columns[name].append(math.nan if text == "none" else float(text))
    if not columns["time_us"]:
        sys.exit(f"{path}: no rows")
    return columns


def first_rise(times, levels):
    for time, level in zip(times, levels):
        if level == 1:
            return time
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trace", required=True, help="trace written by model --mode cold --trace")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--run", required=True, help="run named in the title")
    arguments = parser.parse_args()
    trace = read_trace(arguments.trace)
    time = trace["time_us"]

    # Draw band, VCTRL and error on one time axis
    print(f"drawing {arguments.out} from {arguments.trace}")
    figure, (band_axes, vctrl_axes, error_axes) = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    band_axes.step(time, trace["band"], where="post")
    band_axes.set_ylabel("band")
    vctrl_axes.plot(time, trace["vctrl_v"], linewidth=0.8)
    vctrl_axes.set_ylabel("VCTRL (V)")
    error_axes.plot(time, trace["error_ps"], ".", markersize=1.5)
    error_axes.axhspan(-8, 8, color="0.9", zorder=0)
    error_axes.set_ylim(-45, 45)
    error_axes.set_ylabel("error (ps)")
    error_axes.set_xlabel("time (us)")

    # Mark lock and trim done
    for name, style in (("lock", "--"), ("trim_done", ":")):
        when = first_rise(time, trace[name])
        if when is not None:
            for axes in (band_axes, vctrl_axes, error_axes):
                axes.axvline(when, color="0.4", linestyle=style, linewidth=0.8)
    band_axes.set_title(f"Model cold start, {arguments.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100)


if __name__ == "__main__":
    main()
