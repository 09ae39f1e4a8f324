"""Datasheet curves of CHRYS from the data files that the benches leave in signoff's run folders."""

import argparse
import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


class MissingData(Exception):
    pass


def find(runs, bench, corner, name):
    """First run folder of a bench and corner that holds the file, plain or one mismatch sample."""
    for root in runs:
        for folder in [os.path.join(root, bench, corner)] + sorted(
            glob.glob(os.path.join(root, bench, corner + "_sample_*"))
        ):
            path = os.path.join(folder, name)
            if os.path.isfile(path):
                return path
    raise MissingData(f"no {name} for bench {bench} at {corner} under {', '.join(runs)}")


def numbers(path, columns):
    """Rows of floats after any comment and header lines, each with at least the given columns."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or line.lstrip().startswith("#"):
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                if not rows:
                    continue
                raise MissingData(f"{path}:{number}: not a row of numbers: {line.strip()}")
            if len(values) < columns:
                raise MissingData(f"{path}:{number}: {len(values)} columns, {columns} needed")
            rows.append(values)
    if not rows:
        raise MissingData(f"{path} holds no data")
    return rows


def header_columns(path):
    with open(path) as handle:
        first = handle.readline().split()
    return [name.lower() for name in first]


def figure(width=4.2, height=2.9):
    fig, axis = plt.subplots(figsize=(width, height), dpi=110)
    axis.grid(True, color="0.85", linewidth=0.6)
    return fig, axis


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


# Tuning curve and duty cycle, from the model bench's table at each corner

def model_rows(runs, corner):
    path = find(runs, "model", corner, "model.csv")
    with open(path) as handle:
        names = [name.strip().lower() for name in handle.readline().split(",")]
    wanted = ["vctrl_v", "transistor_mhz", "model_mhz", "duty_pct"]
    if any(name not in names for name in wanted):
        raise MissingData(f"{path} has columns {names}, expected {wanted}")
    index = [names.index(name) for name in wanted]
    rows = []
    with open(path) as handle:
        handle.readline()
        for number, line in enumerate(handle, 2):
            if not line.strip():
                continue
            words = line.split(",")
            try:
                rows.append([float(words[i]) for i in index])
            except (ValueError, IndexError):
                raise MissingData(f"{path}:{number}: not a row of numbers: {line.strip()}")
    if len(rows) < 3:
        raise MissingData(f"{path} holds {len(rows)} rows, at least 3 needed")
    return sorted(rows)


def plot_tuning(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        rows = model_rows(runs, corner)
        axis.plot([row[0] for row in rows], [row[1] for row in rows], "o", markersize=3.5,
                  color=COLOURS[corner], label=f"{corner}, transistors")
        axis.plot([row[0] for row in rows], [row[2] for row in rows], "-", linewidth=1.0,
                  color=COLOURS[corner], label=f"{corner}, model")
    axis.axhline(300, color="0.5", linewidth=0.6, linestyle=":")
    axis.axhline(500, color="0.5", linewidth=0.6, linestyle=":")
    axis.set_xlabel("V(VCTRL) (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.legend(fontsize=6, frameon=False)
    save(fig, out, "chrys_tuning.png")


def plot_duty(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        rows = model_rows(runs, corner)
        axis.plot([row[0] for row in rows], [row[3] for row in rows], "o-", markersize=3,
                  color=COLOURS[corner], label=corner)
    axis.axhline(45, color="0.5", linewidth=0.6, linestyle=":")
    axis.axhline(55, color="0.5", linewidth=0.6, linestyle=":")
    axis.set_ylim(44, 56)
    axis.set_xlabel("V(VCTRL) (V)")
    axis.set_ylabel("CLK duty cycle (%)")
    axis.legend(fontsize=7, frameon=False)
    save(fig, out, "chrys_duty.png")


# Settling from EN

def rising(times, values, level):
    edges = []
    for k in range(1, len(times)):
        if values[k - 1] < level <= values[k]:
            t0, t1 = times[k - 1], times[k]
            edges.append(t0 + (level - values[k - 1]) * (t1 - t0) / (values[k] - values[k - 1]))
    return edges


def plot_settling(runs, out):
    path = find(runs, "top", "tt", "top_wave.txt")
    names = header_columns(path)
    wanted = {"time": None, "v(en)": None, "v(clk)": None, "v(xchip.filt)": None, "v(ready)": None}
    for name in wanted:
        if name not in names:
            raise MissingData(f"{path} has no column {name} (columns {names})")
        wanted[name] = names.index(name)
    rows = numbers(path, len(names))
    column = {name: [row[index] for row in rows] for name, index in wanted.items()}
    times = column["time"]
    half = 0.5 * max(column["v(clk)"])
    enable = rising(times, column["v(en)"], half)
    if not enable:
        raise MissingData(f"{path}: EN never rises")
    start = enable[0]
    edges = rising(times, column["v(clk)"], half)
    if len(edges) < 22:
        raise MissingData(f"{path}: {len(edges)} CLK edges, at least 22 needed")
    reference = (edges[-1] - edges[-21]) / 20
    periods = [(edges[k + 1] - edges[k]) for k in range(len(edges) - 1)]
    middles = [0.5 * (edges[k] + edges[k + 1]) for k in range(len(edges) - 1)]
    error = [100.0 * (period - reference) / reference for period in periods]

    fig, axis = figure()
    axis.axhspan(-1, 1, color="0.93", zorder=0)
    axis.plot([1e9 * (t - start) for t in middles], error, "o-", markersize=2.5, color="black")
    for name, label in (("v(xchip.filt)", "FILT"), ("v(ready)", "READY")):
        marks = rising(times, column[name], half)
        if marks:
            x = 1e9 * (marks[0] - start)
            axis.axvline(x, color="0.4", linewidth=0.7, linestyle="--")
            axis.annotate(label, (x, 1.0), xycoords=("data", "axes fraction"), xytext=(2, -10),
                          textcoords="offset points", fontsize=7, color="0.3")
    low, high = axis.get_ylim()
    axis.set_ylim(min(low, -1.5), max(high, 1.5))
    axis.set_xlim(0, 1e9 * (times[-1] - start))
    axis.annotate(f"settled period {1e9 * reference:.3f} ns", (0.98, 0.04), xycoords="axes fraction",
                  ha="right", fontsize=7, color="0.3")
    axis.set_xlabel("time from EN (ns)")
    axis.set_ylabel("CLK period error (%)")
    save(fig, out, "chrys_settling.png")


# Phase noise

def plot_phase_noise(runs, out):
    path = find(runs, "pn", "tt", "phase_noise.txt")
    rows = numbers(path, 5)
    labels = ["ring white", "ring flicker", "bias lines, white", "bias lines, flicker"]
    styles = ["-", "--", "-.", ":"]
    fig, axis = figure()
    total = [0.0] * len(rows)
    for index, (label, style) in enumerate(zip(labels, styles), 1):
        points = [(row[0], row[index]) for row in rows if row[index] > -900]
        for k, row in enumerate(rows):
            if row[index] > -900:
                total[k] += 10 ** (row[index] / 10)
        axis.semilogx([p[0] for p in points], [p[1] for p in points], style, linewidth=1.2, label=label)
    axis.semilogx([row[0] for row in rows], [10 * math.log10(value) for value in total],
                  color="black", linewidth=1.6, label="sum")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.legend(fontsize=7, frameon=False)
    save(fig, out, "chrys_phase_noise.png")


PLOTS = {
    "tuning": lambda args: plot_tuning(args.runs, args.out),
    "duty": lambda args: plot_duty(args.runs, args.out),
    "settling": lambda args: plot_settling(args.runs, args.out),
    "phase_noise": lambda args: plot_phase_noise(args.runs, args.out),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", action="append",
                        help="spec folder of a signoff run or sim, searched in order (default build/signoff/chrys/spec)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help=" ".join(PLOTS))
    args = parser.parse_args()
    args.runs = args.runs or ["build/signoff/chrys/spec"]
    os.makedirs(args.out, exist_ok=True)
    failed = []
    for name in args.plots:
        if name not in PLOTS:
            parser.error(f"unknown plot {name}, expected one of {' '.join(PLOTS)}")
        try:
            PLOTS[name](args)
        except MissingData as problem:
            print(f"error: {name}: {problem}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"error: no plot for {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
