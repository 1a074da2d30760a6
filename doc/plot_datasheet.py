# ------------------------------------------------------------------
# plot_datasheet.py   Datasheet curves from a sign-off run
# ------------------------------------------------------------------

# Usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is build/signoff/discrat after `signoff run signoff/discrat.toml`.

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "#1f5fa0", "slow": "#c03020", "fast": "#208040"}
CAPACITANCES = [7.82, 8.8125, 9.805, 10.7975, 11.79]
FIGURE_SIZE = (5.0, 3.2)
DPI = 100


def figures(path):
    """Every 'name = number' line of a run log, the last value winning."""
    if not os.path.isfile(path):
        sys.exit(f"plot_datasheet: no log at {path}")
    values = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    sys.exit(f"plot_datasheet: {match.group(1)} is not a number in {path}")
    return values


def require(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"plot_datasheet: {', '.join(missing)} missing from {path}")
    return [values[name] for name in names]


def finish(figure, axes, path):
    axes.grid(True, color="#dddddd", linewidth=0.6)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------
# Ratio and its departure from the end-point line
# ------------------------------------------------------------------
def linearity(run, out):
    ratios = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "linearity", corner, "run.log")
        widths = require(figures(path), [f"width{k}" for k in range(1, 7)], path)
        reference = widths[5]
        ratios[corner] = [width / reference for width in widths[:5]]

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        axes.plot(CAPACITANCES, ratios[corner], "o-", color=COLOURS[corner], label=corner, markersize=4)
    axes.set_xlabel("CX (pF)")
    axes.set_ylabel("TX / TREF")
    axes.legend()
    finish(figure, axes, os.path.join(out, "datasheet_ratio.png"))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        ratio = ratios[corner]
        span = ratio[-1] - ratio[0]
        line = [ratio[0] + span * (c - CAPACITANCES[0]) / (CAPACITANCES[-1] - CAPACITANCES[0])
                for c in CAPACITANCES]
        departure = [100 * (r - l) / span for r, l in zip(ratio, line)]
        axes.plot(CAPACITANCES, departure, "o-", color=COLOURS[corner], label=corner, markersize=4)
    axes.axhline(0.1, color="#888888", linestyle="--", linewidth=0.8)
    axes.axhline(-0.1, color="#888888", linestyle="--", linewidth=0.8)
    axes.set_xlabel("CX (pF)")
    axes.set_ylabel("departure from line (% of span)")
    axes.legend()
    finish(figure, axes, os.path.join(out, "datasheet_departure.png"))


# ------------------------------------------------------------------
# Code nonlinearity of the model, 64 points
# ------------------------------------------------------------------
def codes(run, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "conversions.log")
        if not os.path.isfile(path):
            sys.exit(f"plot_datasheet: no model conversions at {path}")
        rows = []
        with open(path) as log:
            for line in log:
                fields = line.split()
                if not fields or fields[0] != "conversion":
                    continue
                entry = dict(zip(fields[2::2], fields[3::2]))
                if entry.get("error") != "0":
                    sys.exit(f"plot_datasheet: a conversion ended in ERROR in {path}")
                rows.append(entry)
        if len(rows) != 64:
            sys.exit(f"plot_datasheet: {len(rows)} conversions in {path}, not 64")

        # Code in LSB of the analog span, against its least-squares line
        low, high = rows[0], rows[-1]
        ratio_low = float(low["width_x_ns"]) / float(low["width_ref_ns"])
        ratio_high = float(high["width_x_ns"]) / float(high["width_ref_ns"])
        capacitance = [float(row["cx_pf"]) for row in rows]
        code = [1024 * (int(row["nx"]) / int(row["nref"]) - ratio_low) / (ratio_high - ratio_low)
                for row in rows]
        count = len(rows)
        mean_c = sum(capacitance) / count
        mean_code = sum(code) / count
        slope = (sum((c - mean_c) * (k - mean_code) for c, k in zip(capacitance, code))
                 / sum((c - mean_c) ** 2 for c in capacitance))
        departure = [k - mean_code - slope * (c - mean_c) for c, k in zip(capacitance, code)]
        axes.plot(capacitance, departure, ".-", color=COLOURS[corner], label=corner, markersize=3,
                  linewidth=0.7)
    axes.axhline(1, color="#888888", linestyle="--", linewidth=0.8)
    axes.axhline(-1, color="#888888", linestyle="--", linewidth=0.8)
    axes.set_xlabel("CX (pF)")
    axes.set_ylabel("code - least-squares line (LSB)")
    axes.legend()
    finish(figure, axes, os.path.join(out, "datasheet_codes.png"))


# ------------------------------------------------------------------
# One conversion at tt
# ------------------------------------------------------------------
def conversion(run, out):
    path = os.path.join(run, "spec", "conversion", "tt", "conversion_wave.txt")
    if not os.path.isfile(path):
        sys.exit(f"plot_datasheet: no waveforms at {path}")
    log = os.path.join(run, "spec", "conversion", "tt", "run.log")
    start, end = require(figures(log), ["tx_rise", "tr_fall"], log)
    start -= 6e-6
    end += 3e-6

    time, sense, pulse, disch = [], [], [], []
    last = -1.0
    with open(path) as table:
        for line in table:
            fields = line.split()
            if len(fields) != 8:
                sys.exit(f"plot_datasheet: {len(fields)} columns in {path}, not 8")
            t = float(fields[0])
            if t < start or t > end or t - last < 20e-9:
                continue
            last = t
            time.append((t - start) * 1e6)
            sense.append(float(fields[1]))
            pulse.append(float(fields[3]))
            disch.append(float(fields[5]))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(time, disch, color="#888888", linewidth=0.9, linestyle="--", label="DISCH")
    axes.plot(time, pulse, color="#c03020", linewidth=0.9, label="PULSE")
    axes.plot(time, sense, color="#1f5fa0", linewidth=1.2, label="SENSE")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(loc="upper right", fontsize=8)
    finish(figure, axes, os.path.join(out, "datasheet_conversion.png"))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER")
    run, out = sys.argv[1:]
    linearity(run, out)
    codes(run, out)
    conversion(run, out)


if __name__ == "__main__":
    main()
